`timescale 1ns / 1fs

// Real-number model of msense_channel, the gain-4 third-order elliptic anti-alias lowpass, for chip
// simulation. Every STEP it samples its pins, holds them over the step and advances the ladder's three
// integrators and their amplifiers' output poles with the exact transition matrix of the linear ladder.
// The units' cubic term and their common-mode modulation enter as terms held over the step. The time
// constants follow the trim code, the range, vref and iref as the servo sets them.
module msense_channel #(
    parameter real TAU1_1M = -1.0e99,
    parameter real TAU2_1M = -1.0e99,
    parameter real TAU3_1M = -1.0e99,
    parameter real TAU1_500K = -1.0e99,
    parameter real TAU2_500K = -1.0e99,
    parameter real TAU3_500K = -1.0e99,
    parameter real POLE1_1M = -1.0e99,
    parameter real POLE2_1M = -1.0e99,
    parameter real POLE3_1M = -1.0e99,
    parameter real POLE1_500K = -1.0e99,
    parameter real POLE2_500K = -1.0e99,
    parameter real POLE3_500K = -1.0e99,
    parameter real DAC_FIXED = -1.0e99,
    parameter real DAC_BIT0 = -1.0e99,
    parameter real DAC_BIT1 = -1.0e99,
    parameter real DAC_BIT2 = -1.0e99,
    parameter real DAC_BIT3 = -1.0e99,
    parameter real VREF_NOM = -1.0e99,
    parameter real IREF_NOM = -1.0e99,
    parameter real NOISE_DENSITY = -1.0e99,
    parameter real GAIN_NOISE = -1.0e99,
    parameter real UNIT_CUBIC = -1.0e99,
    parameter real TRACK_HZ = -1.0e99,
    parameter real UNIT_OVERDRIVE = -1.0e99,
    parameter real SUPPLY_CURRENT = -1.0e99,
    parameter integer SEED = 1,
    parameter real STEP = 1.0e-9,
    parameter integer NOISE_ON = 1
) (
    input real inp, inn,
    output real outp, outn,
    input real iref, vref,
    input logic trim3, trim2, trim1, trim0, sel_500k,
    input real vdd, vss
);

    localparam real UNSET = -1.0e99;
    localparam real PI = 3.14159265358979323846;

    // k1 = k3, the C2 transcapacitor over the feedback capacitor C1 + C2 (0.898 pF over 8.20 pF), fixed
    // by the capacitor arrays in both ranges
    localparam real K13 = 0.898 / 8.20;

    // A step of up to a tenth of the fastest time constant keeps the held pins and unit terms accurate
    // (at 20 ns in the 1 MHz range the edge moves by 0.004% and HD2 by 0.3 dB against 1 ns steps).
    // The amplifier poles set no limit, because the transition matrix is exact for them.
    localparam real STEPS_PER_TAU = 10.0;

    // ladder vector: six states, then the three held terms
    localparam int X1 = 0, X2 = 1, X3 = 2, V1 = 3, V2 = 4, V3 = 5, R1 = 6, R2 = 7, R3 = 8;

    // working values of a step
    localparam int VICM = 0, VIN = 1, VLINE = 2, OFFSET = 3, MODULATION = 4, EXCESS1 = 5, EXCESS2 = 6, EXCESS3 = 7;
    localparam int NOISE_SIGMA = 8, LINE_DECAY = 9, LINE_GAIN = 10, GAIN_SIGMA = 11;

    real supply_current = 0.0;

    // testbenches may clear this for a quiet run
    bit noise_on = (NOISE_ON != 0);

    integer seed = SEED;

    real ladder [0:8];
    real next [0:5];
    real transition [0:5][0:8];
    real node [0:11];

    // operating point
    real tau1, tau2, tau3, pole1, pole2, pole3;
    logic [4:0] built_pins;
    real built_ratio;
    enum {STARTING, POWERED, UNPOWERED} power_state = STARTING;
    bit overvoltage = 0;
    bit [6:0] reported = '0;

    // parameter checks

    function automatic string unset_or_not_positive(string name, real value);
        if (value == UNSET) return {" ", name, " is not set;"};
        if (!(value > 0.0)) return $sformatf(" %s = %g must be positive;", name, value);
        return "";
    endfunction

    task check_parameters();
        string problems;
        real tau_min;
        problems = "";
        problems = {problems, unset_or_not_positive("TAU1_1M", TAU1_1M)};
        problems = {problems, unset_or_not_positive("TAU2_1M", TAU2_1M)};
        problems = {problems, unset_or_not_positive("TAU3_1M", TAU3_1M)};
        problems = {problems, unset_or_not_positive("TAU1_500K", TAU1_500K)};
        problems = {problems, unset_or_not_positive("TAU2_500K", TAU2_500K)};
        problems = {problems, unset_or_not_positive("TAU3_500K", TAU3_500K)};
        problems = {problems, unset_or_not_positive("POLE1_1M", POLE1_1M)};
        problems = {problems, unset_or_not_positive("POLE2_1M", POLE2_1M)};
        problems = {problems, unset_or_not_positive("POLE3_1M", POLE3_1M)};
        problems = {problems, unset_or_not_positive("POLE1_500K", POLE1_500K)};
        problems = {problems, unset_or_not_positive("POLE2_500K", POLE2_500K)};
        problems = {problems, unset_or_not_positive("POLE3_500K", POLE3_500K)};
        problems = {problems, unset_or_not_positive("DAC_FIXED", DAC_FIXED)};
        problems = {problems, unset_or_not_positive("DAC_BIT0", DAC_BIT0)};
        problems = {problems, unset_or_not_positive("DAC_BIT1", DAC_BIT1)};
        problems = {problems, unset_or_not_positive("DAC_BIT2", DAC_BIT2)};
        problems = {problems, unset_or_not_positive("DAC_BIT3", DAC_BIT3)};
        problems = {problems, unset_or_not_positive("VREF_NOM", VREF_NOM)};
        problems = {problems, unset_or_not_positive("IREF_NOM", IREF_NOM)};
        problems = {problems, unset_or_not_positive("NOISE_DENSITY", NOISE_DENSITY)};
        if (GAIN_NOISE == UNSET) problems = {problems, " GAIN_NOISE is not set;"};
        else if (!(GAIN_NOISE >= 0.0)) problems = {problems, $sformatf(" GAIN_NOISE = %g must not be negative;", GAIN_NOISE)};
        if (UNIT_CUBIC == UNSET) problems = {problems, " UNIT_CUBIC is not set;"};
        problems = {problems, unset_or_not_positive("TRACK_HZ", TRACK_HZ)};
        problems = {problems, unset_or_not_positive("UNIT_OVERDRIVE", UNIT_OVERDRIVE)};
        problems = {problems, unset_or_not_positive("SUPPLY_CURRENT", SUPPLY_CURRENT)};
        if (NOISE_ON != 0 && NOISE_ON != 1) problems = {problems, $sformatf(" NOISE_ON = %0d must be 0 or 1;", NOISE_ON)};
        if (!(STEP > 0.0)) problems = {problems, $sformatf(" STEP = %g must be positive;", STEP)};

        // the fastest code has the largest DAC fraction
        tau_min = min_of(min_of(min_of(TAU1_1M, TAU2_1M), min_of(TAU3_1M, TAU1_500K)), min_of(TAU2_500K, TAU3_500K));
        if (tau_min > 0.0 && min_of(min_of(DAC_FIXED, DAC_BIT0), min_of(min_of(DAC_BIT1, DAC_BIT2), DAC_BIT3)) > 0.0) begin
            tau_min = tau_min * (DAC_FIXED + DAC_BIT3) / (DAC_FIXED + DAC_BIT0 + DAC_BIT1 + DAC_BIT2 + DAC_BIT3);
            if (STEP > tau_min / STEPS_PER_TAU)
                problems = {problems, $sformatf(" STEP = %g s is too long for the fastest time constant, %g s at code 15 (at most %g s);",
                                                STEP, tau_min, tau_min / STEPS_PER_TAU)};
        end
        if (problems != "") $fatal(1, "msense_channel: parameters unset or out of range:%s", problems);
    endtask

    function automatic real min_of(real a, real b);
        return a < b ? a : b;
    endfunction

    // ladder equations, every voltage differential, r1..r3 the held terms
    task slope(input real x1, x2, x3, v1, v2, v3, r1, r2, r3, output real dx1, dx2, dx3, dv1, dv2, dv3);
        dv1 = 2.0 * PI * pole1 * (x1 - v1);
        dv2 = 2.0 * PI * pole2 * (x2 - v2);
        dv3 = 2.0 * PI * pole3 * (x3 - v3);

        // integrator1: tau1 dx1/dt = 8 vin - v1 - 2 v2 + k1 tau1 dv3/dt, with 8 vin in r1
        dx1 = (r1 - v1 - 2.0 * v2) / tau1 + K13 * dv3;

        // integrator2: tau2 dx2/dt = v1 - v3
        dx2 = (r2 + v1 - v3) / tau2;

        // integrator3: tau3 dx3/dt = 2 v2 - v3 + k3 tau3 dv1/dt
        dx3 = (r3 + 2.0 * v2 - v3) / tau3 + K13 * dv1;
    endtask

    // transition matrix

    real rate [0:8][0:8];
    real series [0:8][0:8];
    real product [0:8][0:8];

    task multiply_into_product(input bit by_rate);
        real sum;
        for (int i = 0; i < 9; i++)
            for (int j = 0; j < 9; j++) begin
                sum = 0.0;
                for (int k = 0; k < 9; k++) sum += (by_rate ? rate[i][k] : series[i][k]) * series[k][j];
                product[i][j] = sum;
            end
    endtask

    // exp(rate) by scaling and squaring of a Taylor series
    task exponential();
        real norm, row;
        int squarings;
        norm = 0.0;
        for (int i = 0; i < 9; i++) begin
            row = 0.0;
            for (int j = 0; j < 9; j++) row += rate[i][j] < 0.0 ? -rate[i][j] : rate[i][j];
            if (row > norm) norm = row;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm = norm / 2.0;
            squarings++;
        end
        for (int i = 0; i < 9; i++)
            for (int j = 0; j < 9; j++) rate[i][j] = rate[i][j] / (2.0 ** squarings);

        for (int i = 0; i < 9; i++)
            for (int j = 0; j < 9; j++) series[i][j] = (i == j) ? 1.0 : 0.0;
        for (int order = 16; order >= 1; order--) begin
            multiply_into_product(1);
            for (int i = 0; i < 9; i++)
                for (int j = 0; j < 9; j++) series[i][j] = product[i][j] / order + ((i == j) ? 1.0 : 0.0);
        end
        repeat (squarings) begin
            multiply_into_product(0);
            for (int i = 0; i < 9; i++)
                for (int j = 0; j < 9; j++) series[i][j] = product[i][j];
        end
    endtask

    task build_transition(input logic [4:0] pins, input real ratio);
        real fraction, scale;
        real unit [0:8];
        real d [0:5];
        fraction = DAC_FIXED + (pins[1] ? DAC_BIT0 : 0.0) + (pins[2] ? DAC_BIT1 : 0.0)
                   + (pins[3] ? DAC_BIT2 : 0.0) + (pins[4] ? DAC_BIT3 : 0.0);
        scale = (ratio * IREF_NOM / VREF_NOM) * (DAC_FIXED + DAC_BIT3) / fraction;
        tau1 = (pins[0] ? TAU1_500K : TAU1_1M) * scale;
        tau2 = (pins[0] ? TAU2_500K : TAU2_1M) * scale;
        tau3 = (pins[0] ? TAU3_500K : TAU3_1M) * scale;
        pole1 = pins[0] ? POLE1_500K : POLE1_1M;
        pole2 = pins[0] ? POLE2_500K : POLE2_1M;
        pole3 = pins[0] ? POLE3_500K : POLE3_1M;

        // one column a state or held term; the held terms do not move within a step
        for (int j = 0; j < 9; j++) begin
            for (int i = 0; i < 9; i++) unit[i] = (i == j) ? 1.0 : 0.0;
            slope(unit[0], unit[1], unit[2], unit[3], unit[4], unit[5], unit[6], unit[7], unit[8],
                  d[0], d[1], d[2], d[3], d[4], d[5]);
            for (int i = 0; i < 6; i++) rate[i][j] = d[i] * STEP;
            for (int i = 6; i < 9; i++) rate[i][j] = 0.0;
        end
        exponential();
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 9; j++) transition[i][j] = series[i][j];

        built_pins = pins;
        built_ratio = ratio;
    endtask

    // power and pins

    task power_up();
        for (int i = 0; i < 9; i++) ladder[i] = 0.0;
        node[VLINE] = 0.5 * (inp + inn);
        supply_current = SUPPLY_CURRENT;
        reported = '0;
        power_state = POWERED;
    endtask

    task power_down(input real supply);
        if (power_state != UNPOWERED)
            $warning("msense_channel: vdd - vss = %.3f V is below 3.0 V, outputs at vss", supply);
        power_state = UNPOWERED;
        overvoltage = 0;
        supply_current = 0.0;
        outp = vss;
        outn = vss;
    endtask

    // one report each time a pin goes bad
    function automatic bit pins_bad();
        bit [6:0] bad;
        bad = {$isunknown(trim3), $isunknown(trim2), $isunknown(trim1), $isunknown(trim0),
               $isunknown(sel_500k), !(iref > 0.0), !(vref > 0.0)};
        if (bad[6] && !reported[6]) $error("msense_channel: trim3 is %b, state and outputs held", trim3);
        if (bad[5] && !reported[5]) $error("msense_channel: trim2 is %b, state and outputs held", trim2);
        if (bad[4] && !reported[4]) $error("msense_channel: trim1 is %b, state and outputs held", trim1);
        if (bad[3] && !reported[3]) $error("msense_channel: trim0 is %b, state and outputs held", trim0);
        if (bad[2] && !reported[2]) $error("msense_channel: sel_500k is %b, state and outputs held", sel_500k);
        if (bad[1] && !reported[1]) $error("msense_channel: iref is %g A, not positive, state and outputs held", iref);
        if (bad[0] && !reported[0]) $error("msense_channel: vref is %g V, not positive, state and outputs held", vref);
        reported = bad;
        return bad != 0;
    endfunction

    // one step

    // A change on any pin but the signal sends the next step through here. It stays on this path
    // while the model is unpowered, above 3.6 V or holding. The references are followed to 1 ppb,
    // because a rebuild of the transition matrix costs as much as a few thousand steps.
    bit changed = 1;
    always @(vdd, vss, iref, vref, trim3, trim2, trim1, trim0, sel_500k) changed = 1;

    task check_operating_point(output bit hold);
        real supply, ratio;
        logic [4:0] pins;
        hold = 1;
        changed = 1;
        supply = vdd - vss;
        if (supply < 3.0) begin
            power_down(supply);
            return;
        end
        if (power_state != POWERED) power_up();
        if (supply > 3.6 && !overvoltage)
            $warning("msense_channel: vdd - vss = %.3f V is above 3.6 V", supply);
        overvoltage = supply > 3.6;
        if (pins_bad()) return;

        pins = {trim3, trim2, trim1, trim0, sel_500k};
        ratio = vref / iref;
        if (pins !== built_pins || ratio - built_ratio > 1.0e-9 * built_ratio || built_ratio - ratio > 1.0e-9 * built_ratio)
            build_transition(pins, ratio);
        changed = overvoltage || ratio != built_ratio;
        hold = 0;
    endtask

    // Icarus stores array words about twice as fast as real variables, so the step keeps its
    // working values in arrays.
    task advance();
        bit hold;
        if (changed) begin
            check_operating_point(hold);
            if (hold) return;
        end

        node[VICM] = 0.5 * (inp + inn);
        node[VIN] = inp - inn;
        // the gate lines' noise moves the gain, so a DC drop carries noise of its own
        if (noise_on) node[VIN] += node[VIN] * node[GAIN_SIGMA] * $dist_normal(seed, 0, 1000000)
                                   + node[NOISE_SIGMA] * $dist_normal(seed, 0, 1000000);

        // outputs show the state at the start of the step
        outp = node[VICM] + 0.5 * ladder[V3];
        outn = node[VICM] - 0.5 * ladder[V3];

        // the gate line lags the held vicm exactly, and the units see its mean over the step
        node[OFFSET] = node[VLINE] - node[VICM];
        node[VLINE] = node[VICM] + node[OFFSET] * node[LINE_DECAY];
        node[MODULATION] = 1.0 + node[OFFSET] * node[LINE_GAIN];

        // what the units add to the linear ladder, held over the step
        node[EXCESS1] = ladder[V1] * (node[MODULATION] - 1.0 + node[MODULATION] * UNIT_CUBIC * ladder[V1] * ladder[V1]);
        node[EXCESS2] = ladder[V2] * (node[MODULATION] - 1.0 + node[MODULATION] * UNIT_CUBIC * ladder[V2] * ladder[V2]);
        node[EXCESS3] = ladder[V3] * (node[MODULATION] - 1.0 + node[MODULATION] * UNIT_CUBIC * ladder[V3] * ladder[V3]);
        ladder[R1] = 8.0 * node[MODULATION] * node[VIN] * (1.0 + UNIT_CUBIC * node[VIN] * node[VIN])
                     - node[EXCESS1] - 2.0 * node[EXCESS2];
        ladder[R2] = node[EXCESS1] - node[EXCESS3];
        ladder[R3] = 2.0 * node[EXCESS2] - node[EXCESS3];

        // rows and columns in the order x1 x2 x3 v1 v2 v3, then r1 r2 r3
        next[0] = transition[0][0] * ladder[0] + transition[0][1] * ladder[1] + transition[0][2] * ladder[2]
            + transition[0][3] * ladder[3] + transition[0][4] * ladder[4] + transition[0][5] * ladder[5]
            + transition[0][6] * ladder[6] + transition[0][7] * ladder[7] + transition[0][8] * ladder[8];
        next[1] = transition[1][0] * ladder[0] + transition[1][1] * ladder[1] + transition[1][2] * ladder[2]
            + transition[1][3] * ladder[3] + transition[1][4] * ladder[4] + transition[1][5] * ladder[5]
            + transition[1][6] * ladder[6] + transition[1][7] * ladder[7] + transition[1][8] * ladder[8];
        next[2] = transition[2][0] * ladder[0] + transition[2][1] * ladder[1] + transition[2][2] * ladder[2]
            + transition[2][3] * ladder[3] + transition[2][4] * ladder[4] + transition[2][5] * ladder[5]
            + transition[2][6] * ladder[6] + transition[2][7] * ladder[7] + transition[2][8] * ladder[8];
        next[3] = transition[3][0] * ladder[0] + transition[3][1] * ladder[1] + transition[3][2] * ladder[2]
            + transition[3][3] * ladder[3] + transition[3][4] * ladder[4] + transition[3][5] * ladder[5]
            + transition[3][6] * ladder[6] + transition[3][7] * ladder[7] + transition[3][8] * ladder[8];
        next[4] = transition[4][0] * ladder[0] + transition[4][1] * ladder[1] + transition[4][2] * ladder[2]
            + transition[4][3] * ladder[3] + transition[4][4] * ladder[4] + transition[4][5] * ladder[5]
            + transition[4][6] * ladder[6] + transition[4][7] * ladder[7] + transition[4][8] * ladder[8];
        next[5] = transition[5][0] * ladder[0] + transition[5][1] * ladder[1] + transition[5][2] * ladder[2]
            + transition[5][3] * ladder[3] + transition[5][4] * ladder[4] + transition[5][5] * ladder[5]
            + transition[5][6] * ladder[6] + transition[5][7] * ladder[7] + transition[5][8] * ladder[8];
        ladder[X1] = next[0];
        ladder[X2] = next[1];
        ladder[X3] = next[2];
        ladder[V1] = next[3];
        ladder[V2] = next[4];
        ladder[V3] = next[5];
    endtask

    initial begin
        check_parameters();

        // $dist_normal gives whole numbers, so draw in millionths of a sigma
        node[NOISE_SIGMA] = 1.0e-6 * NOISE_DENSITY * $sqrt(1.0 / (2.0 * STEP));
        node[GAIN_SIGMA] = 1.0e-6 * GAIN_NOISE * $sqrt(1.0 / (2.0 * STEP));

        // mean of the gate line's lag over one step, over the units' overdrive
        node[LINE_DECAY] = $exp(-2.0 * PI * TRACK_HZ * STEP);
        node[LINE_GAIN] = (1.0 - node[LINE_DECAY]) / (2.0 * PI * TRACK_HZ * STEP * UNIT_OVERDRIVE);

        built_pins = 'x;
        built_ratio = 0.0;
        for (int i = 0; i < 9; i++) ladder[i] = 0.0;
        forever begin
            #(STEP * 1.0e9);
            advance();
        end
    end

endmodule
