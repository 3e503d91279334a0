// ldo_model: real-number model of tobulkldo's VOUT (the architecture, Logic and model; the design review of
// the plan, R10; the second review of the plan, case 1).
//
// Every parameter is measured by the model bench (benches/model.py) on the transistors at the corner; the
// defaults below are its typical (tt) fit, written from that run's model_params.txt by model/set_defaults.py
// (the block of defaults names the run). The model runs on its own fixed time step DT_NS (an always loop): a
// bench only drives the inputs and reads vout. Its equations, one state variable each:
//
//   set point   beta = BETA16 / (1 + (trim - 16) TRIM_STEP); FB follows beta VOUT through the pole F_FB of
//               the divider's Thevenin resistance on the amplifiers' inputs.
//   gate path   the state is u = VSG = VIN - gate: main_amp's output devices are referenced to VIN.
//               main_amp's DC transfer is the input it needs to hold the gate at u,
//                 e_eq(u) = sum_k (E_k + (VIN - 1.8) EV_k) (u - U0)^k,  k = 0..4
//               (its finite DC gain is -1 / e_eq'(u), its systematic offset e_eq, its line term EV_k).
//               Two currents reach the gate through the folded node, in volts per second of gate:
//                 the pair's    i_p:  di_p/dt = 2 pi F_P2 (W_I (FB - VREF - vos - e_eq(u)) - i_p)
//                 CC's          i_c = A_CC dVOUT_C/dt, VOUT_C = VOUT behind the folded node's pole F_CC
//               dgate/dt = i_p + i_c, limited to -SR_DN .. +SR_UP (main_amp's peak current into the gate),
//               the gate within VG_LO .. VIN - VG_HI_DROP. W_I (the gain-bandwidth FB to gate), A_CC (the
//               gate over VOUT through CC), F_P2 and F_CC are fitted at the gates of 50 uA and of 5 mA and
//               interpolated in u between U_50U and U_5M. The gate's own motion reaches VOUT through the pass
//               device's gate-drain capacitance C_GD.
//   well path   FB reaches the preamp through a high-pass (F_HP): FBH - VREF = FB - vos - its low-passed value.
//               The steering stage puts the fraction 1 / (1 + K_STEER exp(-G_PRE (VREF - FBH))) of I_MAX into
//               R_W, so the well's forward bias VSW = VIN - WELL follows VSW_MAX times that fraction through the
//               well's pole F_W: parked at VSW_MAX / (1 + K_STEER), hard-bounded by VSW_MAX = I_MAX x R_W.
//               0 with bulk_en or en low, and for T_RDY after en rises (bulk_amp's RDY).
//   pass device source-referenced EKV form with a fitted exponent:
//                 I = IS (F(xf) - F(xr)) (1 + LAMBDA VSD) / (1 + THETA max(VSG - VT_EFF, 0)),
//                 F(x) = ln(1 + e^x)^ALPHA, xf = (VSG - VT_EFF) / (2 N UT), xr = xf - VSD / (2 UT),
//                 VT_EFF = VT - KB VSW (forward well bias lowers |Vth|: bulk modulation).
//   VOUT        C_OUT dVOUT/dt = I - iload - VOUT / R_DIV - I_MIN + C_GD dgate/dt. The pass device only sources, so VOUT falls
//               only as fast as the load, the divider and main_amp's minimum load I_MIN discharge C_OUT (load_cap
//               and CC's load on VOUT). With en low the gate is at VIN and I_MIN is off (main_amp gates it);
//               the divider is a resistor string and still discharges VOUT. The sinks are compliant
//               (x (1 - exp(-VOUT / 50 mV))), so VOUT stays at or above ground.
// Left out (see the model bench's notes): bulk_amp's floor servo (it acts when the gate reaches about 0.3 V,
// which the specified step does not reach at tt), CC's local loop above F_CC (its ringing near 60 MHz),
// start-up detail beyond the slew and the RDY delay, temperature drift within a run, noise.
`timescale 1ns/1ps
module ldo_model #(
  // Defaults: the tt fit, written by model/set_defaults.py from model_params.txt of the model bench's run `signoff
  // sim signoff/tobulkldo.toml model --corner tt` of commit 74121ec (2026-12-26; every block extracted). Each comment
  // names the deck of benches/model.py that measures it; DT_NS and T_RDY are set by hand.
  parameter real DT_NS      = 0.25,             // ns, explicit Euler's fixed step: under 1/5 of the fastest pole's tau
  parameter real UT         = 0.0258649258,     // V, kT/q at 27 C
  parameter real VREF       = 0.6,              // V, the reference at both amplifiers' inputs
  // set point and output node (model_div: fb_divider at every code, load_cap; model_amp: VOUT pin)
  parameter real BETA16     = 0.500034167,      // FB / VOUT at code 16
  parameter real TRIM_STEP  = 0.00248802884,    // VOUT step per code
  parameter real R_DIV      = 97292.8271,       // Ohm, the divider string
  parameter real I_MIN      = 1.97404e-05,      // A, main_amp's minimum load
  parameter real C_OUT      = 5.49518165e-11,   // F, load_cap and CC's load on VOUT
  parameter real F_FB       = 89951743.4,       // Hz, the FB node's pole
  // main_amp's DC transfer (model_amp, DC): e_eq(u) = sum (E_k + (VIN - 1.8) EV_k) (u - U0)^k, V at FB
  parameter real U0         = 1,
  parameter real E0 = -0.000895443687, EV0 = 0.000568454799,
  parameter real E1 = -0.00226467054, EV1 = 0.00193050287,
  parameter real E2 = -9.38492177e-06, EV2 = 0.00453659314,
  parameter real E3 = -0.00146200508, EV3 = 0.0171176809,
  parameter real E4 = -0.000234414059, EV4 = 0.0194563439,
  // main_amp's dynamics on the pass gate (model_amp, AC and transient), at the gates of 50 uA and 5 mA
  parameter real U_50U      = 0.7625,           // V, VSG at 50 uA
  parameter real U_5M       = 1.167599,         // V, VSG at 5 mA
  parameter real W_I_50U    = 181096387,        // rad/s, gain-bandwidth FB to gate
  parameter real W_I_5M     = 156318794,
  parameter real F_P2_50U   = 5677002.35,       // Hz, the folded node's pole on the pair's current
  parameter real F_P2_5M    = 6205715.3,
  parameter real A_CC_50U   = 5.03412082,       // V/V, gate over VOUT through CC
  parameter real A_CC_5M    = 4.350559,
  parameter real F_CC_50U   = 11152530.4,       // Hz, the folded node's pole on CC's current
  parameter real F_CC_5M    = 12509741.7,
  parameter real C_GD       = 1.09280691e-13,   // F, the pass device's gate-drain capacitance
  parameter real SR_UP      = 15785447.8,       // V/s, gate slew up
  parameter real SR_DN      = 15511624.9,       // V/s, gate slew down
  parameter real VG_LO      = 0.0612385115,     // V, main_amp's lowest output
  parameter real VG_HI_DROP = 0.100241356,      // V, main_amp's highest output below VIN
  // well path (model_fb: AC from FB, park point, bound)
  parameter real VSW_MAX    = 0.207519273,      // V, I_MAX x R_W
  parameter real K_STEER    = 6.79611295,       // park at VSW_MAX / (1 + K_STEER)
  parameter real G_PRE      = 131.07774,        // 1/V, preamp gain over the steering pair's n UT
  parameter real F_HP       = 39958.3574,       // Hz, the high-pass into the preamp
  parameter real F_W        = 6509675.23,       // Hz, the well's pole
  parameter real T_RDY      = 2000.0,           // ns, RDY after en rises (bulk_amp's comment: about 2 us; not fitted)
  // pass device (model_pass: DC sweeps of pass_array)
  parameter real IS         = 0.000577923636,   // A
  parameter real VT         = 0.904649436,      // V
  parameter real N          = 1.57139311,
  parameter real ALPHA      = 1.3815828,
  parameter real KB         = 0.277580344,      // V of |Vth| per V of forward well bias
  parameter real LAMBDA     = 0.983439923,      // 1/V
  parameter real THETA      = -0.0939848744     // 1/V
) (
  input  real        vin,      // V, supply (1.6 to 1.8 V in the specification)
  input  real        iload,    // A, current the load draws from VOUT (>= 0)
  input  logic       en,       // 0: gate to VIN, well to VIN, amplifier currents off (the divider, a
                               // resistor string, still discharges VOUT)
  input  logic       bulk_en,  // 0: well path off, well tied to VIN
  input  logic [4:0] trim,     // divider tap, 16 = nominal, higher code = higher VOUT
  input  real        vos,      // V, an extra offset at the amplifiers' input, referred to FB; 0 for the
                               // part as fitted; trim benches inject an untrimmed error with it
  output real        vout      // V
);
  localparam real PI = 3.14159265358979;
  localparam real DT = DT_NS * 1.0e-9;   // s

  real vg;        // V, the pass gate
  real vsw;       // V, VIN - WELL
  real fb;        // V, FB behind its pole
  real fb_lp;     // V, the high-pass's low-passed FB
  real i_p, i_c;  // V/s, the pair's and CC's currents into the gate, over the gate's capacitance
  real vout_c;    // V, VOUT as CC's current has followed it (CC's path behind F_CC)
  real t_en;      // ns since en rose
  real dvg_o;     // V, the gate's change this step (for C_GD)
  real ip;        // A, pass current
  real beta, u, s, w_i, a_cc, f_p2, f_cc, e, dvg, fbh, vsw_t, isink, il, ulim, dvo_c;

  // F(x) = ln(1 + e^x)^ALPHA, guarded against overflow
  function automatic real ekv_f(input real x);
    real l;
    if (x > 40.0) l = x;
    else l = $ln(1.0 + $exp(x));
    return l ** ALPHA;
  endfunction

  // the pass current, A, from VSG, VSD and VSW (V)
  function automatic real i_pass(input real vsg_i, input real vsd_i, input real vsw_i);
    real vt_eff, xf, xr, ov;
    vt_eff = VT - KB * vsw_i;
    xf = (vsg_i - vt_eff) / (2.0 * N * UT);
    xr = xf - vsd_i / (2.0 * UT);
    ov = vsg_i - vt_eff;
    if (ov < 0.0) ov = 0.0;
    return IS * (ekv_f(xf) - ekv_f(xr)) * (1.0 + LAMBDA * vsd_i) / (1.0 + THETA * ov);
  endfunction

  // main_amp's DC transfer: the FB - VREF that holds VSG = u at this VIN
  function automatic real e_eq(input real u_i, input real vin_i);
    real x, dv;
    x  = u_i - U0;
    dv = vin_i - 1.8;
    return (E0 + dv * EV0) + x * ((E1 + dv * EV1) + x * ((E2 + dv * EV2) + x * ((E3 + dv * EV3) + x * (E4 + dv * EV4))));
  endfunction

  initial begin
    vout   = 0.0;
    vg     = 1.8;
    vsw    = 0.0;
    fb     = 0.0;
    fb_lp  = VREF;   // the high-pass starts at the reference, where FB settles
    i_p    = 0.0;
    i_c    = 0.0;
    vout_c = 0.0;
    dvg_o  = 0.0;
    t_en   = 0.0;
  end

  always #(DT_NS) begin
    // set point: the divider's tap fraction at this code, and the FB node's pole
    beta = BETA16 / (1.0 + ($itor(trim) - 16.0) * TRIM_STEP);
    fb   = fb + (beta * vout - fb) * (2.0 * PI * F_FB * DT);
    il   = (iload > 0.0) ? iload : 0.0;

    dvg_o = vg;
    if (en !== 1'b1) begin
      // disabled: gate pulled to VIN, well to VIN, amplifiers and the minimum load off
      t_en   = 0.0;
      vg     = vin;
      vsw    = 0.0;
      i_p    = 0.0;
      i_c    = 0.0;
      vout_c = vout;
      fb_lp  = fb;
    end else begin
      t_en = t_en + DT_NS;
      // gate path: load-dependent parameters interpolated in u between the two fitted gates
      u = vin - vg;
      s = (u - U_50U) / (U_5M - U_50U);
      if (s < 0.0) s = 0.0;
      if (s > 1.0) s = 1.0;
      w_i  = W_I_50U  + s * (W_I_5M  - W_I_50U);
      a_cc = A_CC_50U + s * (A_CC_5M - A_CC_50U);
      f_p2 = F_P2_50U + s * (F_P2_5M - F_P2_50U);
      f_cc = F_CC_50U + s * (F_CC_5M - F_CC_50U);
      ulim = u;
      if (ulim < 0.0) ulim = 0.0;
      e    = fb - VREF - vos;
      i_p  = i_p + (w_i * (e - e_eq(ulim, vin)) - i_p) * (2.0 * PI * f_p2 * DT);
      dvo_c  = (vout - vout_c) * (2.0 * PI * f_cc * DT);        // VOUT_C's change this step
      vout_c = vout_c + dvo_c;
      i_c  = a_cc * dvo_c / DT;
      dvg  = (i_p + i_c) * DT;
      if (dvg >  SR_UP * DT) dvg =  SR_UP * DT;
      if (dvg < -SR_DN * DT) dvg = -SR_DN * DT;
      vg = vg + dvg;
      if (vg < VG_LO) vg = VG_LO;
      if (vg > vin - VG_HI_DROP) vg = vin - VG_HI_DROP;
      // well path: high-pass, preamp and steering stage, bounded by VSW_MAX
      fbh   = VREF + (fb - vos - fb_lp);
      fb_lp = fb_lp + (fb - vos - fb_lp) * (2.0 * PI * F_HP * DT);
      if (bulk_en === 1'b1 && t_en >= T_RDY)
        vsw_t = VSW_MAX / (1.0 + K_STEER * $exp(-G_PRE * (VREF - fbh)));
      else
        vsw_t = 0.0;
      vsw = vsw + (vsw_t - vsw) * (2.0 * PI * F_W * DT);
    end

    dvg_o = vg - dvg_o;
    // the pass device and the output node
    ip    = i_pass(vin - vg, vin - vout, vsw);
    isink = (il + ((en === 1'b1) ? I_MIN : 0.0)) * (1.0 - $exp(-vout / 0.05)) + vout / R_DIV;
    vout  = vout + ((ip - isink) * DT + C_GD * dvg_o) / C_OUT;
  end
endmodule
