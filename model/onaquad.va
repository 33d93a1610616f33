// onaquad behavioural model, parameters fitted by the model bench at each corner
`include "constants.vams"
`include "disciplines.vams"

module onaquad(VDD, VSS, RF, LO, IFI_P, IFI_N, IFQ_P, IFQ_N, GAIN_S, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0,
               PHASE_S, PHASE4, PHASE3, PHASE2, PHASE1, PHASE0);
inout VDD, VSS, RF, LO, IFI_P, IFI_N, IFQ_P, IFQ_N;
input GAIN_S, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0, PHASE_S, PHASE4, PHASE3, PHASE2, PHASE1, PHASE0;
electrical VDD, VSS, RF, LO, IFI_P, IFI_N, IFQ_P, IFQ_N, GAIN_S, GAIN4, GAIN3, GAIN2, GAIN1, GAIN0,
           PHASE_S, PHASE4, PHASE3, PHASE2, PHASE1, PHASE0;

// split nodes, gate nodes, gate swing filters and scaled gate derivatives
electrical split_p, split_n, ip, in, qp, qn, trim_ip, trim_in, trim_qp, trim_qn;
electrical swing_i1, swing_i2, swing_q1, swing_q2, slope_i, slope_q, pace_1, pace_2;
electrical tank_in, tank_l, tank;
branch (split_p, ip) lr_p;
branch (split_n, in) lr_n;
branch (tank_in, tank_l) tank_lb;

// ports
parameter real r_lo = 50;            // LO input termination
parameter real r_rf = 50;            // RF input resistance
parameter real i_supply = 0;         // supply current, A

// LO buffer as a Thevenin source on each split node
parameter real a_buffer = 1;         // split-node EMF per volt at the LO pin, at f_centre
parameter real r_buffer = 100;
parameter real c_split = 0;
// the EMF follows the tuned drains as a resonance of its own (1 ohm series RLC), normalised at f_centre
parameter real f_tank = 2.6G;
parameter real q_tank = 0.01;

// quadrature network, per LO side
parameter real l_lr = 15.3n;
parameter real r_lr = 23.5;          // inductor loss
parameter real c_cr = 276f;
parameter real g_gate_i = 5m;        // gate return and gate conductance
parameter real c_gate_i = 50f;
parameter real g_gate_q = 4m;
parameter real c_gate_q = 50f;

// phase trim: capacitance of each bit when on, in series with its switch; every bit of a side
// has the same time constant, because switch width and capacitance scale together
parameter real c_trim_i0 = 0, c_trim_i1 = 0, c_trim_i2 = 0, c_trim_i3 = 0, c_trim_i4 = 0;
parameter real c_trim_q0 = 0, c_trim_q1 = 0, c_trim_q2 = 0, c_trim_q3 = 0, c_trim_q4 = 0;
parameter real tau_trim_i = 10p;
parameter real tau_trim_q = 12p;

// mixers: transconductance (dB of 1 S) and LO-side phase (deg) against gate swing a (V peak per
// side), as x0 + x1 (a - a_ref) + x2 (a - a_ref)^2 between a_low and a_high
parameter real a_ref = 0.4;
parameter real a_low = 0.1;
parameter real a_high = 0.8;
parameter real gain_i0 = -48, gain_i1 = 0, gain_i2 = 0;
parameter real phase_i0 = 0, phase_i1 = 0, phase_i2 = 0;
parameter real gain_q0 = -48, gain_q1 = 0, gain_q2 = 0;
parameter real phase_q0 = 0, phase_q1 = 0, phase_q2 = 0;
// what the block fits miss (third harmonic, commutation), from the whole circuit at codes zero with
// the image tone that the procedure captures: the Q channel's phase (deg) and gain (dB) against I
parameter real phase_offset = 0;
parameter real gain_offset = 0;
parameter real f_centre = 2.44175G;
parameter real tau_swing = 1n;
// what the swings miss over the band: the Q channel's gain (dB) and phase (deg) against the LO's
// relative offset from f_centre, from the whole circuit at codes zero at the band edge
parameter real gain_pace_q = 0, phase_pace_q = 0;

// IF loads: differential conductance, capacitance per pin, gain trim legs (I only)
parameter real v_cm = 1.0;
parameter real g_load_i = 0.5m;
parameter real c_load_i = 0.1p;
parameter real g_load_q = 0.5m;
parameter real c_load_q = 0.1p;
parameter real g_raise0 = 0, g_raise1 = 0, g_raise2 = 0, g_raise3 = 0, g_raise4 = 0;
parameter real g_lower0 = 0, g_lower1 = 0, g_lower2 = 0, g_lower3 = 0, g_lower4 = 0;

real threshold, phase_sign, p4, p3, p2, p1, p0, gain_sign, b4, b3, b2, b1, b0;
real c_extra_i, c_extra_q, g_if_i, w_tank, h_tank;
real x_i, x_q, a_i, a_q, d_i, d_q, gain_i, gain_q, psi_i, psi_q, lo_i, lo_q, pace;

analog begin
    // trim pins
    threshold = V(VDD, VSS)/2;
    phase_sign = V(PHASE_S, VSS) > threshold;
    p4 = V(PHASE4, VSS) > threshold;
    p3 = V(PHASE3, VSS) > threshold;
    p2 = V(PHASE2, VSS) > threshold;
    p1 = V(PHASE1, VSS) > threshold;
    p0 = V(PHASE0, VSS) > threshold;
    gain_sign = V(GAIN_S, VSS) > threshold;
    b4 = V(GAIN4, VSS) > threshold;
    b3 = V(GAIN3, VSS) > threshold;
    b2 = V(GAIN2, VSS) > threshold;
    b1 = V(GAIN1, VSS) > threshold;
    b0 = V(GAIN0, VSS) > threshold;

    // ports
    I(LO, VSS) <+ V(LO, VSS)/r_lo;
    I(RF, VSS) <+ V(RF, VSS)/r_rf;
    I(VDD, VSS) <+ i_supply;

    // buffer resonance: |H(f_centre)| of the series RLC
    w_tank = `M_TWO_PI*f_tank;
    h_tank = 1/sqrt(1 + pow(q_tank*(f_centre/f_tank - f_tank/f_centre), 2));
    V(tank_in, VSS) <+ V(LO, VSS);
    V(tank_lb) <+ q_tank/w_tank*ddt(I(tank_lb));
    I(tank_l, tank) <+ 1/(q_tank*w_tank)*ddt(V(tank_l, tank));
    I(tank, VSS) <+ V(tank, VSS);

    // LO buffer
    I(split_p, VSS) <+ (V(split_p, VSS) - a_buffer/h_tank*V(tank, VSS))/r_buffer + c_split*ddt(V(split_p, VSS));
    I(split_n, VSS) <+ (V(split_n, VSS) + a_buffer/h_tank*V(tank, VSS))/r_buffer + c_split*ddt(V(split_n, VSS));

    // LR branches
    V(lr_p) <+ l_lr*ddt(I(lr_p)) + r_lr*I(lr_p);
    V(lr_n) <+ l_lr*ddt(I(lr_n)) + r_lr*I(lr_n);

    // CR branches
    I(split_p, qp) <+ c_cr*ddt(V(split_p, qp));
    I(split_n, qn) <+ c_cr*ddt(V(split_n, qn));

    // phase trim: a positive code loads the I gates, a negative one the Q gates
    c_extra_i = phase_sign*(p4*c_trim_i4 + p3*c_trim_i3 + p2*c_trim_i2 + p1*c_trim_i1 + p0*c_trim_i0);
    c_extra_q = (1 - phase_sign)*(p4*c_trim_q4 + p3*c_trim_q3 + p2*c_trim_q2 + p1*c_trim_q1 + p0*c_trim_q0);

    // gate loads
    I(ip, VSS) <+ g_gate_i*V(ip, VSS) + c_gate_i*ddt(V(ip, VSS));
    I(in, VSS) <+ g_gate_i*V(in, VSS) + c_gate_i*ddt(V(in, VSS));
    I(qp, VSS) <+ g_gate_q*V(qp, VSS) + c_gate_q*ddt(V(qp, VSS));
    I(qn, VSS) <+ g_gate_q*V(qn, VSS) + c_gate_q*ddt(V(qn, VSS));

    // trim banks, the switch as a conductance c/tau; 1 nS holds an idle bank's node
    I(ip, trim_ip) <+ c_extra_i*ddt(V(ip, trim_ip));
    I(in, trim_in) <+ c_extra_i*ddt(V(in, trim_in));
    I(qp, trim_qp) <+ c_extra_q*ddt(V(qp, trim_qp));
    I(qn, trim_qn) <+ c_extra_q*ddt(V(qn, trim_qn));
    I(trim_ip, VSS) <+ (c_extra_i/tau_trim_i + 1n)*V(trim_ip, VSS);
    I(trim_in, VSS) <+ (c_extra_i/tau_trim_i + 1n)*V(trim_in, VSS);
    I(trim_qp, VSS) <+ (c_extra_q/tau_trim_q + 1n)*V(trim_qp, VSS);
    I(trim_qn, VSS) <+ (c_extra_q/tau_trim_q + 1n)*V(trim_qn, VSS);

    // gate swing per side: two poles on 2 x^2, whose mean is the amplitude squared
    x_i = V(ip, in)/2;
    x_q = V(qp, qn)/2;
    I(swing_i1, VSS) <+ V(swing_i1, VSS) - 2*x_i*x_i + tau_swing*ddt(V(swing_i1, VSS));
    I(swing_i2, VSS) <+ V(swing_i2, VSS) - V(swing_i1, VSS) + tau_swing*ddt(V(swing_i2, VSS));
    I(swing_q1, VSS) <+ V(swing_q1, VSS) - 2*x_q*x_q + tau_swing*ddt(V(swing_q1, VSS));
    I(swing_q2, VSS) <+ V(swing_q2, VSS) - V(swing_q1, VSS) + tau_swing*ddt(V(swing_q2, VSS));
    a_i = sqrt(max(V(swing_i2, VSS), 0) + 1e-6);
    a_q = sqrt(max(V(swing_q2, VSS), 0) + 1e-6);

    // gate derivative over the centre frequency, the quadrature partner of x
    I(slope_i, VSS) <+ V(slope_i, VSS) - ddt(x_i)/(`M_TWO_PI*f_centre);
    I(slope_q, VSS) <+ V(slope_q, VSS) - ddt(x_q)/(`M_TWO_PI*f_centre);

    // the LO's relative offset from f_centre: the I gate derivative's swing over the I swing, less one
    I(pace_1, VSS) <+ V(pace_1, VSS) - 2*V(slope_i, VSS)*V(slope_i, VSS) + tau_swing*ddt(V(pace_1, VSS));
    I(pace_2, VSS) <+ V(pace_2, VSS) - V(pace_1, VSS) + tau_swing*ddt(V(pace_2, VSS));
    pace = sqrt(max(V(pace_2, VSS), 0) + 1e-6)/a_i - 1;

    // mixer gain and phase at this swing
    d_i = min(max(a_i, a_low), a_high) - a_ref;
    d_q = min(max(a_q, a_low), a_high) - a_ref;
    gain_i = pow(10, (gain_i0 + gain_i1*d_i + gain_i2*d_i*d_i)/20);
    gain_q = pow(10, (gain_q0 + gain_q1*d_q + gain_q2*d_q*d_q + gain_offset + gain_pace_q*pace)/20);
    psi_i = `M_PI/180*(phase_i0 + phase_i1*d_i + phase_i2*d_i*d_i);
    psi_q = `M_PI/180*(phase_q0 + phase_q1*d_q + phase_q2*d_q*d_q + phase_offset + phase_pace_q*pace);

    // commutation: the gate waveform advanced by psi and normalised, cos(theta + psi)
    lo_i = (x_i*cos(psi_i) + V(slope_i, VSS)*sin(psi_i))/a_i;
    lo_q = (x_q*cos(psi_q) + V(slope_q, VSS)*sin(psi_q))/a_q;

    // IF currents into the P pins
    I(IFI_N, IFI_P) <+ 2*gain_i*V(RF, VSS)*lo_i;
    I(IFQ_N, IFQ_P) <+ 2*gain_q*V(RF, VSS)*lo_q;

    // IF loads; the gain code removes raise legs (positive) or adds lower legs (negative)
    g_if_i = g_load_i
        - gain_sign*(b4*g_raise4 + b3*g_raise3 + b2*g_raise2 + b1*g_raise1 + b0*g_raise0)
        + (1 - gain_sign)*(b4*g_lower4 + b3*g_lower3 + b2*g_lower2 + b1*g_lower1 + b0*g_lower0);
    I(IFI_P, VSS) <+ 2*g_if_i*(V(IFI_P, VSS) - v_cm) + c_load_i*ddt(V(IFI_P, VSS));
    I(IFI_N, VSS) <+ 2*g_if_i*(V(IFI_N, VSS) - v_cm) + c_load_i*ddt(V(IFI_N, VSS));
    I(IFQ_P, VSS) <+ 2*g_load_q*(V(IFQ_P, VSS) - v_cm) + c_load_q*ddt(V(IFQ_P, VSS));
    I(IFQ_N, VSS) <+ 2*g_load_q*(V(IFQ_N, VSS) - v_cm) + c_load_q*ddt(V(IFQ_N, VSS));
end
endmodule
