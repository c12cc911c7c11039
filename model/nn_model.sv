// Real-number model of the narrow-null loop. The input chopper samples SENSE_P - FB onto the
// pair in each phase and holds it over the gaps, and the OTA's current, its raw offset chopped by
// PHC and its residual offset and output conductance left over, integrates on C_I. The Sallen-Key
// (a biquad, with the feedthrough of R1 and C1) and the level shift drive OUT, and the divider
// closes the loop through the tap that G10 or G20 selects. Every phase change also injects charge:
// into C_I at each PHC change, and into OUT through the divider at each edge of the input chopper,
// which makes the spikes that dominate the ripple at OUT. While HOLD_N is low, FB sits on SENSE_P
// and VI is pulled to its start level, and power-down turns the OTA off and puts OUT on VSS.
`timescale 1ns / 1ps

module nn_model #(
    parameter real GM = 108e-6,         // OTA transconductance, S
    parameter real ROUT = 5.5e9,         // OTA output resistance, Ohm
    parameter real VI0 = 1.17,          // VI at which VOS_RES holds, V
    parameter real VOS_RAW = 0.0,       // pair and mirror offset, chopped, V at the input
    parameter real VOS_RES = 0.0,       // offset that chopping leaves at VI0, V at the input
    parameter real C_I = 80e-12,        // integrator, F
    parameter real C_I_20 = 40e-12,     // the same with its half let go, at gain 20
    parameter real F0 = 80e3,           // Sallen-Key corner, Hz
    parameter real Q = 0.7,
    parameter real T_FT = 0.0,          // Sallen-Key feedthrough s T_FT / (1 + s / (2 pi F_FT)),
    parameter real F_FT = 10e6,         // through R1 and C1 into OUT's impedance
    parameter real VSHIFT = 0.67,       // VI - OUT at DC, V
    parameter real RATIO = 10.0,        // divider, OUT over FB, both from SENSE_N
    parameter real RATIO_20 = 20.0,     // the same at gain 20
    parameter real TAU_DIV = 12e-9,     // divider lag, s
    parameter real V_START = 0.965,     // VI's start level while HOLD_N is low, V
    parameter real R_HOLD = 26e3,       // and its source resistance, Ohm
    parameter real Q_VI_AB = 0.0,       // charge into C_I when PHC falls (A to B), C
    parameter real Q_VI_BA = 0.0,       // and when it rises
    parameter real Q_OUT_A_ON = 0.0,    // charge into OUT at each input-chopper edge, C
    parameter real Q_OUT_A_OFF = 0.0,
    parameter real Q_OUT_B_ON = 0.0,
    parameter real Q_OUT_B_OFF = 0.0,
    parameter real DELAY_Q_ON = 3e-9,   // delay of that charge through the divider, and its rise
    parameter real RISE_Q_ON = 1.5e-9,  // and decay as two lags in a row, for the phases'
    parameter real TAU_Q_ON = 5e-9,     // turn-on and turn-off, s
    parameter real DELAY_Q_OFF = 3e-9,
    parameter real RISE_Q_OFF = 1.5e-9,
    parameter real TAU_Q_OFF = 4e-9,
    parameter real Z_A0 = 1e16,         // OUT's impedance to injected charge,
    parameter real Z_A1 = 1e8,          // Z(s) = (Z_B1 s + Z_B0) / (s^2 + Z_A1 s + Z_A0)
    parameter real Z_B0 = 0.0,
    parameter real Z_B1 = 2e11,
    parameter real STEP = 1.0           // time step, ns
) (
    input  real  sense_p,
    input  real  sense_n,
    input  logic pha,
    input  logic phb,
    input  logic phc,
    input  logic pd,
    input  logic hold_n,
    input  logic g10,
    input  logic g20,
    output real  out,
    output real  vi
);

    localparam real DT = STEP * 1e-9;
    localparam real PI = 3.141592653589793;
    localparam real W0 = 2.0 * PI * F0;

    real pair = 0.0;            // differential voltage held on the pair gates
    real feedback = 0.0;        // FB
    real current = 0.0;         // OTA output current into C_I
    real filter_x = 0.0;        // Sallen-Key state, VI / D(s), and its derivative
    real filter_dx = 0.0;
    real feedthrough = 0.0;
    real vi_last;
    real charge_on = 0.0;       // charge of this step's turn-on and turn-off edges
    real charge_off = 0.0;
    real arriving_on = 0.0;     // the same, after the divider's delay
    real arriving_off = 0.0;
    real early_on = 0.0;        // charge on its way into OUT, in the rising and the decaying lag
    real late_on = 0.0;
    real early_off = 0.0;
    real late_off = 0.0;
    real rising_on, decay_on, rising_off, decay_off;
    real delivered_on, delivered_off;
    real spike_x = 0.0;         // OUT impedance state and its derivative
    real spike_dx = 0.0;
    real spike_x_next, spike_dx_next;
    real chop = 1.0;
    real capacitance;
    real let_go;                // VI when the half of C_I was let go
    bit  held, down, tapped, gain_20;
    bit  last_20 = 1'b0;
    real lag = 0.0;
    real ft_decay = 0.0;

    // exact one-step update of the OUT impedance's state: [x, dx] <- M [x, dx]
    real m11, m12, m21, m22;

    logic last_a = 1'b0, last_b = 1'b0, last_c = 1'b1;

    // one step of two lags in a row, and the charge that reaches OUT in it
    task automatic deliver(inout real early, inout real late, input real arriving, input real rising,
                           input real decay, output real delivered);
        real moved;
        early = early + arriving;
        moved = early * rising;
        delivered = late * decay;
        early = early - moved;
        late = late + moved - delivered;
    endtask

    initial begin
        real sigma, omega, decay, cosine, sine, root;
        sigma = Z_A1 / 2.0;
        decay = $exp(-sigma * DT);
        if (Z_A0 > sigma * sigma) begin
            omega = $sqrt(Z_A0 - sigma * sigma);
            cosine = $cos(omega * DT);
            sine = $sin(omega * DT) / omega;
        end else begin
            // overdamped: cosh and sinh in place of cos and sin
            root = $sqrt(sigma * sigma - Z_A0);
            cosine = ($exp(root * DT) + $exp(-root * DT)) / 2.0;
            sine = (root > 0.0) ? ($exp(root * DT) - $exp(-root * DT)) / (2.0 * root) : DT;
        end
        m11 = decay * (cosine + sigma * sine);
        m12 = decay * sine;
        m21 = -decay * Z_A0 * sine;
        m22 = decay * (cosine - sigma * sine);
        lag = 1.0 - $exp(-DT / TAU_DIV);
        rising_on = 1.0 - $exp(-DT / RISE_Q_ON);
        decay_on = 1.0 - $exp(-DT / TAU_Q_ON);
        rising_off = 1.0 - $exp(-DT / RISE_Q_OFF);
        decay_off = 1.0 - $exp(-DT / TAU_Q_OFF);
        ft_decay = $exp(-2.0 * PI * F_FT * DT);

        vi = VI0;
        vi_last = VI0;
        filter_x = VI0;
        out = VI0 - VSHIFT;
        feedback = sense_n + (out - sense_n) / RATIO;
    end

    always #(STEP) begin
        held = (hold_n !== 1'b1);
        down = (pd === 1'b1);
        gain_20 = (g20 === 1'b1);
        tapped = (g10 === 1'b1) || gain_20;

        // half of C_I: let go at gain 20 with its charge, shared with VI again when it returns
        if (gain_20 && !last_20)
            let_go = vi;
        if (!gain_20 && last_20)
            vi = vi - (1.0 - C_I_20 / C_I) * (vi - let_go);
        last_20 = gain_20;
        capacitance = gain_20 ? C_I_20 : C_I;

        // input chopper: A straight, B crossed, both open in the gaps
        if (pha === 1'b1)
            pair = sense_p - feedback;
        else if (phb === 1'b1)
            pair = feedback - sense_p;

        // charge of each phase change
        charge_on = 0.0;
        charge_off = 0.0;
        if (pha === 1'b1 && last_a !== 1'b1) charge_on = Q_OUT_A_ON;
        if (phb === 1'b1 && last_b !== 1'b1) charge_on = charge_on + Q_OUT_B_ON;
        if (pha !== 1'b1 && last_a === 1'b1) charge_off = Q_OUT_A_OFF;
        if (phb !== 1'b1 && last_b === 1'b1) charge_off = charge_off + Q_OUT_B_OFF;
        if (charge_on != 0.0)
            arriving_on <= #(DELAY_Q_ON * 1e9) charge_on;
        if (charge_off != 0.0)
            arriving_off <= #(DELAY_Q_OFF * 1e9) charge_off;
        if (phc !== last_c)
            vi = vi + ((phc === 1'b1) ? Q_VI_BA : Q_VI_AB) / capacitance;
        last_a = pha;
        last_b = phb;
        last_c = phc;

        // output chopper, VI's hold and C_I
        chop = (phc === 1'b1) ? 1.0 : -1.0;
        current = down ? 0.0 : GM * (chop * (pair + VOS_RAW) + VOS_RES) - (vi - VI0) / ROUT;
        if (held)
            current = current + ((down ? 0.0 : V_START) - vi) / R_HOLD;
        vi = vi + current * DT / capacitance;

        // Sallen-Key: H(s) = 1 / D(s) + s T_FT / (1 + s / (2 pi F_FT)), D(s) = 1 + s / (Q W0) + s^2 / W0^2
        filter_dx = filter_dx + DT * W0 * W0 * (vi - filter_x - filter_dx / (Q * W0));
        filter_x = filter_x + DT * filter_dx;
        feedthrough = feedthrough * ft_decay + T_FT * 2.0 * PI * F_FT * (vi - vi_last);
        vi_last = vi;

        // injected charge on OUT's impedance
        deliver(early_on, late_on, arriving_on, rising_on, decay_on, delivered_on);
        deliver(early_off, late_off, arriving_off, rising_off, decay_off, delivered_off);
        spike_dx = spike_dx + delivered_on + delivered_off;
        arriving_on = 0.0;
        arriving_off = 0.0;
        spike_x_next = m11 * spike_x + m12 * spike_dx;
        spike_dx_next = m21 * spike_x + m22 * spike_dx;
        spike_x = spike_x_next;
        spike_dx = spike_dx_next;

        out = down ? 0.0 : filter_x + feedthrough - VSHIFT + Z_B0 * spike_x + Z_B1 * spike_dx;

        // divider and its lag; with neither tap nor hold on, FB floats
        if (held)
            feedback = sense_p;
        else if (tapped)
            feedback = feedback + (sense_n + (out - sense_n) / (gain_20 ? RATIO_20 : RATIO) - feedback) * lag;
    end

endmodule
