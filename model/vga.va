// VGA behavioural model
//
// Parameters, all fitted at one corner by benches/model.tcl from transistor
// runs of the same corner (the OTA core extracted from its layout):
//
//   name            unit    meaning, and the run it comes from
//   k_0 .. k_12     1       |k| = |Gm Zf| of the OTA at 2 GHz at VCTRL 0.30,
//                           0.35 .. 0.90 V (bias, balun and OTA with its
//                           network, OTA outputs AC-shorted: law run)
//   lag_0 .. lag_12 deg     phase lag of k at 2 GHz at the same voltages (law run)
//   pass_low_db     dB      open-circuit voltage gain of the balun and combiner
//                           around the stage, from RFIN to the output source,
//                           at the floor k_0 (gain run at VCTRL 0.3 V)
//   pass_high_db    dB      the same at full scale k_12 (gain run at 0.9 V);
//                           between the two it is linear in |k|
//   f_fit           Hz      frequency at which k and its lag were taken, 2 GHz
//   g_in, c_in      S, F    input admittance, RFIN to VSS (gain run, 0.9 V)
//   g_out, c_out    S, F    output admittance, RFOUT to VSS (gain run, 0.9 V)
//   vn_in           V/rtHz  input-referred noise voltage at RFIN, set so that the
//                           noise figure equals the transistors' at 2 GHz and
//                           0.9 V (noise run)
//   v_limit         V       limit of the output source, set so that the output
//                           1 dB compression point equals the transistors' at
//                           2 GHz and 0.9 V (compression run)
//   i_dd_low        A       supply current at VCTRL 0.3 V (gain run)
//   i_dd_high       A       supply current at VCTRL 0.9 V (gain run)
//   r_ctrl          ohm     DC resistance from VCTRL to the internal reference
//   v_ctrl_ref      V       that reference, both from the control current at
//                           0.3 and 0.9 V (gain run)
//   v_ibias         V       IBIAS pin voltage at 50 uA (gain run)
//
// Equations, VCTRL in volts:
//
//   |k|, lag  = linear interpolation of the tables at VCTRL, clamped to 0.3..0.9 V
//   k(s)      = k_dc / (1 + s tau),  k_dc = |k| / cos(lag),  tau = tan(lag) / (2 pi f_fit)
//   stage     = 1 - k(s)                                  (OTA in its feedback network)
//   pass      = pass_low + (pass_high - pass_low) (|k| - k_0) / (k_12 - k_0)   in dB
//   v_source  = v_limit tanh(-pass stage (V(RFIN) + v_n) / v_limit)
//   I(RFOUT)  = g_out (V(RFOUT) - v_source) + c_out dV(RFOUT)/dt
//
// The stage inverts, since k > 1. Only the 2 GHz gain, the ports at
// 2 GHz, the noise at 2 GHz and maximum gain, and the 1 dB compression point
// at maximum gain are fitted; phase and the shape of the response over
// frequency follow from the pole of k alone.

`include "constants.vams"
`include "disciplines.vams"

module vga(rfin, rfout, vctrl, ibias, vdd, vss);
    inout rfin, rfout, vctrl, ibias, vdd, vss;
    electrical rfin, rfout, vctrl, ibias, vdd, vss;
    electrical lagged, noise;

    // control law, k at 13 control voltages
    parameter real k_0 = 1.7 from (0:inf);
    parameter real k_1 = 1.8 from (0:inf);
    parameter real k_2 = 2.1 from (0:inf);
    parameter real k_3 = 2.7 from (0:inf);
    parameter real k_4 = 3.4 from (0:inf);
    parameter real k_5 = 4.1 from (0:inf);
    parameter real k_6 = 4.8 from (0:inf);
    parameter real k_7 = 5.5 from (0:inf);
    parameter real k_8 = 5.9 from (0:inf);
    parameter real k_9 = 6.3 from (0:inf);
    parameter real k_10 = 6.4 from (0:inf);
    parameter real k_11 = 6.5 from (0:inf);
    parameter real k_12 = 6.6 from (0:inf);
    parameter real lag_0 = 25 from [0:89];
    parameter real lag_1 = 25 from [0:89];
    parameter real lag_2 = 24 from [0:89];
    parameter real lag_3 = 23 from [0:89];
    parameter real lag_4 = 23 from [0:89];
    parameter real lag_5 = 22 from [0:89];
    parameter real lag_6 = 22 from [0:89];
    parameter real lag_7 = 22 from [0:89];
    parameter real lag_8 = 22 from [0:89];
    parameter real lag_9 = 22 from [0:89];
    parameter real lag_10 = 22 from [0:89];
    parameter real lag_11 = 22 from [0:89];
    parameter real lag_12 = 22 from [0:89];
    parameter real v_first = 0.3;
    parameter real v_step = 0.05 from (0:inf);
    parameter real f_fit = 2e9 from (0:inf);

    // gain around the stage
    parameter real pass_low_db = 4;
    parameter real pass_high_db = 5;

    // ports, noise, compression and supply
    parameter real g_in = 0.02 from [0:inf);
    parameter real c_in = 0.5e-12 from [0:inf);
    parameter real g_out = 0.02 from [0:inf);
    parameter real c_out = 0.4e-12 from [0:inf);
    parameter real vn_in = 1e-9 from [0:inf);
    parameter real v_limit = 0.3 from (0:inf);
    parameter real i_dd_low = 10e-3 from [0:inf);
    parameter real i_dd_high = 15e-3 from [0:inf);
    parameter real r_ctrl = 1.9e6 from (0:inf);
    parameter real v_ctrl_ref = 0.57;
    parameter real v_ibias = 0.5 from (0:inf);

    real position, fraction, k_below, k_above, lag_below, lag_above;
    real k_mag, lag, k_dc, tau, pass, share, stage_input, v_source;

    analog begin
        // table position of the control voltage
        position = (V(vctrl, vss) - v_first) / v_step;
        if (position < 0)
            position = 0;
        if (position > 12)
            position = 12;

        // neighbours in the law
        if (position < 1) begin
            k_below = k_0; k_above = k_1; lag_below = lag_0; lag_above = lag_1; fraction = position;
        end else if (position < 2) begin
            k_below = k_1; k_above = k_2; lag_below = lag_1; lag_above = lag_2; fraction = position - 1;
        end else if (position < 3) begin
            k_below = k_2; k_above = k_3; lag_below = lag_2; lag_above = lag_3; fraction = position - 2;
        end else if (position < 4) begin
            k_below = k_3; k_above = k_4; lag_below = lag_3; lag_above = lag_4; fraction = position - 3;
        end else if (position < 5) begin
            k_below = k_4; k_above = k_5; lag_below = lag_4; lag_above = lag_5; fraction = position - 4;
        end else if (position < 6) begin
            k_below = k_5; k_above = k_6; lag_below = lag_5; lag_above = lag_6; fraction = position - 5;
        end else if (position < 7) begin
            k_below = k_6; k_above = k_7; lag_below = lag_6; lag_above = lag_7; fraction = position - 6;
        end else if (position < 8) begin
            k_below = k_7; k_above = k_8; lag_below = lag_7; lag_above = lag_8; fraction = position - 7;
        end else if (position < 9) begin
            k_below = k_8; k_above = k_9; lag_below = lag_8; lag_above = lag_9; fraction = position - 8;
        end else if (position < 10) begin
            k_below = k_9; k_above = k_10; lag_below = lag_9; lag_above = lag_10; fraction = position - 9;
        end else if (position < 11) begin
            k_below = k_10; k_above = k_11; lag_below = lag_10; lag_above = lag_11; fraction = position - 10;
        end else begin
            k_below = k_11; k_above = k_12; lag_below = lag_11; lag_above = lag_12; fraction = position - 11;
        end
        k_mag = k_below + (k_above - k_below) * fraction;
        lag = (lag_below + (lag_above - lag_below) * fraction) * `M_PI / 180;

        // OTA transconductance lag as one pole at f_fit
        k_dc = k_mag / cos(lag);
        tau = tan(lag) / (2 * `M_PI * f_fit);

        // gain of balun and combiner, linear in |k| in dB
        share = (k_mag - k_0) / (k_12 - k_0);
        pass = pow(10, (pass_low_db + (pass_high_db - pass_low_db) * share) / 20);

        // input port and input-referred noise
        I(rfin, vss) <+ g_in * V(rfin, vss) + c_in * ddt(V(rfin, vss));
        I(noise, vss) <+ V(noise, vss);
        I(noise, vss) <+ white_noise(vn_in * vn_in, "input");
        stage_input = V(rfin, vss) + V(noise, vss);

        // k(s) on an internal node of unit conductance
        I(lagged, vss) <+ V(lagged, vss) - k_dc * stage_input + tau * ddt(V(lagged, vss));

        // stage, pass gain and output limit
        v_source = v_limit * tanh(-pass * (stage_input - V(lagged, vss)) / v_limit);
        I(rfout, vss) <+ g_out * (V(rfout, vss) - v_source) + c_out * ddt(V(rfout, vss));

        // supply, control and reference pins
        I(vdd, vss) <+ i_dd_low + (i_dd_high - i_dd_low) * share;
        I(vctrl, vss) <+ (V(vctrl, vss) - v_ctrl_ref) / r_ctrl;
        I(ibias, vss) <+ 50e-6 * V(ibias, vss) / v_ibias;
    end
endmodule
