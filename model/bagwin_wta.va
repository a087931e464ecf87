// Behavioural model of the Bagwin winner-take-all core, with the ports of bagwin_core.
`include "disciplines.vams"
`include "constants.vams"

// Smooth logic level of a control pin against half of VDDA
`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, VSSA) - 0.5 * V(VDDA, VSSA)) / logic_width)))

// Forward EKV current of Mf, gate and source taken against the bulk at VSSA
`define FOLLOWER(g) (mf_current * pow(ln(1.0 + exp((V(g, VSSA) - mf_threshold - mf_body * V(vcom, VSSA)) \
                                                    / (2.0 * mf_slope * $vt))), 2))

// One competitor: sampler, buffer, OTA, follower device and squarer.
// While the core samples with compete low, the preset gate ties g to its own vin, and g
// floats from then until compete. The clamp holds g at VSSA in power-down alone. The
// OTA's mirrors are biased before compete, so its output current follows compete at once.
// The squarer's first stage is a node of its own, because its pull-up (Mload from vbp and
// the weak pair) lets hot fall well behind a slowly sliding g. Its pull-down stops rising
// at 100 times the pull-up current at the threshold, which keeps the node from being stiff.
`define CELL(vin, vh, g, cz, gb, hot, offset) \
    I(vin, vh) <+ sample_on * V(vin, vh) / sample_resistance; \
    I(vh, VSSA) <+ ddt(hold_capacitance * V(vh, VSSA)); \
    I(vin, g) <+ preset_on * V(vin, g) / preset_resistance; \
    buffer_level = buffer_gain * (V(vh, VSSA) + offset) - buffer_shift; \
    ota_current = bias_on * run * ota_full_current * tanh((buffer_level - V(vcom, VSSA) - ota_centre) / ota_slope); \
    ota_current = ota_current > 0 ? ota_current * (1.0 - exp(-V(VDDA, g) / rail_width)) \
                                  : ota_current * (1.0 - exp(-V(g, VSSA) / rail_width)); \
    I(VSSA, g) <+ ota_current; \
    I(g, VSSA) <+ ddt(g_capacitance * V(g, VSSA)); \
    I(g, cz) <+ V(g, cz) / comp_resistance; \
    I(cz, VSSA) <+ ddt(comp_capacitance * V(cz, VSSA)); \
    I(g, VSSA) <+ (1.0 - pu_on) * V(g, VSSA) / clamp_resistance; \
    I(VDDA, vcom) <+ `FOLLOWER(g); \
    trip = (V(g, VSSA) - squarer_threshold) / squarer_trip_slope; \
    pull_down = (squarer_load + squarer_weak) * exp(trip - ln(1.0 + exp(trip - ln(100.0)))); \
    pull_up = bias_on * squarer_load + squarer_weak * exp((squarer_threshold - V(g, VSSA)) / squarer_pull_slope); \
    I(gb, VSSA) <+ ddt(squarer_capacitance * V(gb, VSSA)) + pull_down * (1.0 - exp(-V(gb, VSSA) / $vt)) \
                   - pull_up * (1.0 - exp(-V(VDDA, gb) / $vt)); \
    I(hot, VSSA) <+ (V(hot, VSSA) \
                     - V(VDDA, VSSA) * 0.5 * (1.0 - tanh((V(gb, VSSA) - output_threshold) / output_width))) \
                    / output_resistance;

module bagwin_wta(VDDA, VSSA, vin0, vin1, vin2, vin3, vin4, vin5, vin6, vin7, ibias, pu, boost, sample, compete,
                  hot0, hot1, hot2, hot3, hot4, hot5, hot6, hot7, vcom);
    inout VDDA, VSSA, vin0, vin1, vin2, vin3, vin4, vin5, vin6, vin7, ibias, pu, boost, sample, compete;
    inout hot0, hot1, hot2, hot3, hot4, hot5, hot6, hot7, vcom;
    electrical VDDA, VSSA, vin0, vin1, vin2, vin3, vin4, vin5, vin6, vin7, ibias, pu, boost, sample, compete;
    electrical hot0, hot1, hot2, hot3, hot4, hot5, hot6, hot7, vcom;
    electrical vh0, vh1, vh2, vh3, vh4, vh5, vh6, vh7;
    electrical g0, g1, g2, g3, g4, g5, g6, g7;
    electrical cz0, cz1, cz2, cz3, cz4, cz5, cz6, cz7;
    electrical gb0, gb1, gb2, gb3, gb4, gb5, gb6, gb7;
    electrical bias;

    // The defaults are the tt fit of the model bench on the extracted core.

    // SAMPLER
    parameter real sample_resistance = 2.785e3 from (0:inf);       // transmission gate on, at 1.15 V
    parameter real hold_capacitance = 239.2e-15 from (0:inf);       // vh with the buffer's gate and wiring
    parameter real preset_resistance = 5.571e3 from (0:inf);       // vin to g while sampling, at 1.15 V

    // BUFFER
    parameter real buffer_gain = 0.8327 from (0:inf);
    parameter real buffer_shift = 0.4993;

    // INPUT-REFERRED OFFSETS
    parameter real offset0 = 0.0;
    parameter real offset1 = 0.0;
    parameter real offset2 = 0.0;
    parameter real offset3 = 0.0;
    parameter real offset4 = 0.0;
    parameter real offset5 = 0.0;
    parameter real offset6 = 0.0;
    parameter real offset7 = 0.0;

    // OTA
    parameter real ota_full_current = 5.621e-6 from (0:inf);      // largest output current
    parameter real ota_slope = 0.1126 from (0:inf);               // input difference per unit of tanh
    parameter real ota_centre = 0.40e-3;                          // input difference of zero output
    parameter real rail_width = 0.1287 from (0:inf);              // output current's fall near a rail
    parameter real g_capacitance = 158.3e-15 from (0:inf);
    parameter real comp_resistance = 46.90e3 from (0:inf);
    parameter real comp_capacitance = 495.8e-15 from (0:inf);
    parameter real clamp_resistance = 5.10e3 from (0:inf);        // g clamped in power-down

    // FOLLOWER DEVICE AND SHARED NODE
    parameter real mf_current = 29.28e-6 from (0:inf);             // specific current of Mf
    parameter real mf_threshold = 0.6242;
    parameter real mf_slope = 1.375 from (0:inf);                 // subthreshold slope factor
    parameter real mf_body = 1.185 from (0:inf);                  // weight of vcom against the gate
    parameter real sink_current = 10.25e-6 from (0:inf);          // the eight shares of the vcom sink
    parameter real sink_width = 0.0823 from (0:inf);
    parameter real com_capacitance = 1242e-15 from (0:inf);
    parameter real hold_resistance = 762 from (0:inf);            // vcom held in power-down

    // SQUARER
    parameter real squarer_threshold = 0.4775;                    // g at which hot rises
    parameter real squarer_load = 141e-9 from [0:inf);            // Mload's pull-up from vbp
    parameter real squarer_weak = 158e-9 from (0:inf);            // weak pair's pull-up at the threshold
    parameter real squarer_trip_slope = 0.0390 from (0:inf);      // Mtrip's current rises e-fold per slope
    parameter real squarer_pull_slope = 0.176 from (0:inf);       // the weak pair's falls e-fold per slope
    parameter real squarer_capacitance = 61.6e-15 from (0:inf);   // first stage's output
    parameter real output_threshold = 0.679 from (0:inf);         // g_b at which hot falls
    parameter real output_resistance = 11.98e3 from (0:inf);

    // BIAS AND SUPPLY
    parameter real bias_time = 265e-9 from (0:inf);               // pu to 63 % of the tail current
    parameter real bias_resistance = 679e3 from (0:inf);          // ibias input while powered
    parameter real active_current = 59.4e-6 from [0:inf);         // VDDA current in compete less Mf's
    parameter real down_current = 0.400e-9 from [0:inf);

    localparam real logic_width = 0.02;
    localparam real output_width = 0.05;

    real pu_on, sample_on, preset_on, compete_on, bias_on, run;
    real buffer_level, ota_current, trip, pull_down, pull_up;

    analog begin
        // CONTROLS
        pu_on = `LEVEL(pu);
        sample_on = 1.0 - pu_on * (1.0 - `LEVEL(sample));
        compete_on = `LEVEL(compete);
        run = pu_on * compete_on;
        preset_on = pu_on * `LEVEL(sample) * (1.0 - compete_on);

        // BIAS
        I(bias, VSSA) <+ V(bias, VSSA) - pu_on;
        I(bias, VSSA) <+ ddt(bias_time * V(bias, VSSA));
        bias_on = min(max(V(bias, VSSA), 0.0), 1.0);
        I(ibias, VSSA) <+ pu_on * V(ibias, VSSA) / bias_resistance;
        I(VDDA, VSSA) <+ bias_on * active_current + down_current;

        // CELLS
        `CELL(vin0, vh0, g0, cz0, gb0, hot0, offset0)
        `CELL(vin1, vh1, g1, cz1, gb1, hot1, offset1)
        `CELL(vin2, vh2, g2, cz2, gb2, hot2, offset2)
        `CELL(vin3, vh3, g3, cz3, gb3, hot3, offset3)
        `CELL(vin4, vh4, g4, cz4, gb4, hot4, offset4)
        `CELL(vin5, vh5, g5, cz5, gb5, hot5, offset5)
        `CELL(vin6, vh6, g6, cz6, gb6, hot6, offset6)
        `CELL(vin7, vh7, g7, cz7, gb7, hot7, offset7)

        // SHARED NODE
        I(vcom, VSSA) <+ bias_on * sink_current * tanh(V(vcom, VSSA) / sink_width);
        I(vcom, VSSA) <+ ddt(com_capacitance * V(vcom, VSSA));
        I(vcom, VSSA) <+ (1.0 - pu_on) * V(vcom, VSSA) / hold_resistance;
    end
endmodule
