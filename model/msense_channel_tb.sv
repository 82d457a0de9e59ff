`timescale 1ns / 1fs

// Testbench of the msense_channel model, one measurement a run, chosen by plusarg
module msense_channel_tb #(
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
);

    localparam real PI = 3.14159265358979323846;
    localparam real RAIL = 1.2;

    // one step of drop; small, so the units' terms stay far below the figures
    localparam real PULSE = 0.01;

    // About 15000 independent samples of the output noise in the 1 MHz range, so two seeds agree
    // within 0.1 dB (two sigma). +noise=RECORD_S sets a shorter one.
    localparam real NOISE_RECORD_1M = 13.5e-3;

    real inp, inn, outp, outn, iref, vref, vdd, vss;
    logic trim3, trim2, trim1, trim0, sel_500k;

    msense_channel #(
        .TAU1_1M(TAU1_1M), .TAU2_1M(TAU2_1M), .TAU3_1M(TAU3_1M),
        .TAU1_500K(TAU1_500K), .TAU2_500K(TAU2_500K), .TAU3_500K(TAU3_500K),
        .POLE1_1M(POLE1_1M), .POLE2_1M(POLE2_1M), .POLE3_1M(POLE3_1M),
        .POLE1_500K(POLE1_500K), .POLE2_500K(POLE2_500K), .POLE3_500K(POLE3_500K),
        .DAC_FIXED(DAC_FIXED), .DAC_BIT0(DAC_BIT0), .DAC_BIT1(DAC_BIT1), .DAC_BIT2(DAC_BIT2), .DAC_BIT3(DAC_BIT3),
        .VREF_NOM(VREF_NOM), .IREF_NOM(IREF_NOM), .NOISE_DENSITY(NOISE_DENSITY), .GAIN_NOISE(GAIN_NOISE),
        .UNIT_CUBIC(UNIT_CUBIC),
        .TRACK_HZ(TRACK_HZ), .UNIT_OVERDRIVE(UNIT_OVERDRIVE), .SUPPLY_CURRENT(SUPPLY_CURRENT),
        .SEED(SEED), .STEP(STEP), .NOISE_ON(NOISE_ON)
    ) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .iref(iref), .vref(vref),
        .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0), .sel_500k(sel_500k),
        .vdd(vdd), .vss(vss)
    );

    real record [$];
    real range_scale;

    // The model samples at whole steps and the testbench works half a step later, so every tick reads
    // the output of the last sample and sets the drop for the next one.
    task tick();
        #(STEP * 1.0e9);
    endtask

    function automatic real vout();
        return outp - outn;
    endfunction

    task drive(input real drop);
        inp = RAIL;
        inn = RAIL - drop;
    endtask

    // plusarg parsing

    function automatic bit is_real(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_whole(string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    function automatic int whole_plusarg(string name, int lowest, int highest);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "+%s=N is missing", name);
        if (!is_whole(text) || text.len() > 6 || text.atoi() < lowest || text.atoi() > highest)
            $fatal(1, "+%s=%s is not a whole number from %0d to %0d", name, text, lowest, highest);
        return text.atoi();
    endfunction

    // Icarus stores array words about twice as fast as real variables, which matters in the long loops
    localparam int OUTPUT = 0, SUM = 1, SQUARE_SUM = 2, REAL_SUM = 3, IMAGINARY_SUM = 4, COSINE = 5, SINE = 6, COSINE_NEXT = 7;
    real accumulator [0:7];

    // Magnitude of the record's transform at f, by a phasor that is set afresh every 1024 samples
    // so its rounding cannot build up
    function real magnitude(real f);
        real w, c_step, s_step;
        int block_end;
        w = 2.0 * PI * f * STEP;
        c_step = $cos(w);
        s_step = $sin(w);
        accumulator[REAL_SUM] = 0.0;
        accumulator[IMAGINARY_SUM] = 0.0;
        for (int start = 0; start < record.size(); start += 1024) begin
            accumulator[COSINE] = $cos(w * start);
            accumulator[SINE] = $sin(w * start);
            block_end = start + 1024 < record.size() ? start + 1024 : record.size();
            for (int k = start; k < block_end; k++) begin
                accumulator[REAL_SUM] += record[k] * accumulator[COSINE];
                accumulator[IMAGINARY_SUM] -= record[k] * accumulator[SINE];
                accumulator[COSINE_NEXT] = accumulator[COSINE] * c_step - accumulator[SINE] * s_step;
                accumulator[SINE] = accumulator[SINE] * c_step + accumulator[COSINE] * s_step;
                accumulator[COSINE] = accumulator[COSINE_NEXT];
            end
        end
        return $sqrt(accumulator[REAL_SUM] * accumulator[REAL_SUM] + accumulator[IMAGINARY_SUM] * accumulator[IMAGINARY_SUM]);
    endfunction

    // edge: response to a one-step pulse, so |H(f)| is its transform over the pulse's own

    function automatic real response(real f);
        real x;
        x = PI * f * STEP;
        return magnitude(f) / (PULSE * $sin(x) / x);
    endfunction

    task run_edge();
        real peak, block_peak, gain_100k, ratio, low, high, middle;
        int blocks;
        dut.noise_on = 0;
        drive(0.0);
        repeat (16) tick();
        drive(PULSE);
        tick();
        drive(0.0);

        // record until the response has died away to 1e-9 of its peak
        peak = 0.0;
        blocks = 0;
        do begin
            block_peak = 0.0;
            repeat (1000) begin
                record.push_back(outp - outn);
                if ($abs(outp - outn) > block_peak) block_peak = $abs(outp - outn);
                tick();
            end
            if (block_peak > peak) peak = block_peak;
            blocks++;
            if (blocks * 1000 * STEP > 10.0e-3) $fatal(1, "edge: the pulse response has not died away in 10 ms");
        end while (blocks < 4 || block_peak > 1.0e-9 * peak);

        gain_100k = response(100.0e3);
        if (!(gain_100k > 0.0)) $fatal(1, "edge: no response at 100 kHz");

        // first -3 dB crossing above 100 kHz, then bisection
        low = 100.0e3;
        high = low;
        do begin
            low = high;
            high = high * 1.1;
            if (high > 0.2 / STEP) $fatal(1, "edge: the response stays above -3 dB up to %g Hz", high);
            ratio = response(high) / gain_100k;
        end while (ratio > $sqrt(0.5));
        while ((high - low) > 1.0e-8 * low) begin
            middle = 0.5 * (low + high);
            if (response(middle) / gain_100k > $sqrt(0.5)) low = middle;
            else high = middle;
        end
        $display("edge_hz = %.9e", 0.5 * (low + high));
        $display("gain_100k = %.9e", gain_100k);
    endtask

    // noise: output rms of the model's own input noise

    task run_noise(real record_time, real drop);
        real mean, rms;
        longint count;
        dut.noise_on = 1;
        drive(drop);
        repeat (int'(50.0e-6 * range_scale / STEP)) tick();
        count = longint'(record_time / STEP);
        accumulator[SUM] = 0.0;
        accumulator[SQUARE_SUM] = 0.0;
        repeat (count) begin
            accumulator[OUTPUT] = outp - outn;
            accumulator[SUM] += accumulator[OUTPUT];
            accumulator[SQUARE_SUM] += accumulator[OUTPUT] * accumulator[OUTPUT];
            #(STEP * 1.0e9);
        end
        mean = accumulator[SUM] / count;
        rms = $sqrt(accumulator[SQUARE_SUM] / count - mean * mean);
        $display("noise_vrms = %.9e", rms);
        $display("dr_db = %.9e", 20.0 * $log10(0.5 / $sqrt(2.0) / rms));
        $display("noise_record_s = %.6e", count * STEP);
        $display("noise_drop_v = %.6e", drop);
    endtask

    // harmonics: a sine drop, settled, then whole cycles in whole steps

    real tone_level, tone_frequency;
    int tone_cycles, tone_samples;
    longint sample_index;

    task parse_tone(string text);
        int comma;
        string level_text, frequency_text;
        comma = -1;
        for (int i = 0; i < text.len(); i++)
            if (text[i] == ",") comma = i;
        if (comma < 0) $fatal(1, "+thd=%s: expected +thd=LEVEL_VPP,FREQ_HZ", text);
        level_text = text.substr(0, comma - 1);
        frequency_text = text.substr(comma + 1, text.len() - 1);
        if (!is_real(level_text) || !is_real(frequency_text))
            $fatal(1, "+thd=%s: expected +thd=LEVEL_VPP,FREQ_HZ with two numbers", text);
        tone_level = level_text.atoreal();
        tone_frequency = frequency_text.atoreal();
        if (!(tone_level > 0.0) || !(tone_frequency > 0.0))
            $fatal(1, "+thd=%s: level and frequency must be positive", text);
        if (5.0 * tone_frequency > 0.4 / STEP)
            $fatal(1, "+thd=%s: the fifth harmonic is too close to the step rate", text);

        // whole cycles in whole steps
        tone_cycles = 0;
        for (int cycles = 1; cycles <= 1000 && tone_cycles == 0; cycles++) begin
            real samples;
            samples = cycles / (tone_frequency * STEP);
            if ($abs(samples - $floor(samples + 0.5)) < 1.0e-6) begin
                tone_cycles = cycles;
                tone_samples = int'($floor(samples + 0.5));
            end
        end
        if (tone_cycles == 0)
            $fatal(1, "+thd=%s: no whole number of cycles up to 1000 fits whole steps of %g s", text, STEP);
    endtask

    task tone_tick();
        sample_index++;
        drive(0.5 * tone_level * $sin(2.0 * PI * tone_frequency * sample_index * STEP));
        tick();
    endtask

    // the record holds whole cycles, so each harmonic sits on a bin
    function real harmonic(int order);
        return 2.0 * magnitude(order * tone_frequency) / tone_samples;
    endfunction

    task run_thd(string text);
        real settle, amplitude [1:5], power;
        parse_tone(text);
        dut.noise_on = 0;
        sample_index = 0;
        drive(0.0);

        // the ladder and the gate line both settle from the first cycle
        settle = 25.0e-6 * range_scale + 16.0 / (2.0 * PI * TRACK_HZ);
        repeat (int'($ceil(settle * tone_frequency / tone_cycles)) * tone_samples) tone_tick();
        repeat (tone_samples) begin
            record.push_back(vout());
            tone_tick();
        end
        for (int order = 1; order <= 5; order++) amplitude[order] = harmonic(order);
        if (!(amplitude[1] > 0.0)) $fatal(1, "thd: no fundamental at the output");
        power = 0.0;
        for (int order = 2; order <= 5; order++) power += amplitude[order] * amplitude[order];
        $display("thd_dbc = %.6e", 10.0 * $log10(power) - 20.0 * $log10(amplitude[1]));
        $display("hd2_dbc = %.6e", 20.0 * $log10(amplitude[2] / amplitude[1]));
        $display("hd3_dbc = %.6e", 20.0 * $log10(amplitude[3] / amplitude[1]));
        $display("gain_fundamental = %.9e", amplitude[1] / (0.5 * tone_level));
    endtask

    // A bad pin or reference for two windows, each going from one bad value to another: the model
    // must report each window once, hold, then follow again.

    task make_bad(string pin, bit second);
        logic bad;
        bad = second ? 1'bz : 1'bx;
        if (pin == "trim3") trim3 = bad;
        else if (pin == "trim2") trim2 = bad;
        else if (pin == "trim1") trim1 = bad;
        else if (pin == "trim0") trim0 = bad;
        else if (pin == "sel_500k") sel_500k = bad;
        else if (pin == "iref") iref = second ? -10.0e-6 : 0.0;
        else if (pin == "vref") vref = second ? -0.3 : 0.0;
        else $fatal(1, "+hold=%s: expected one of trim3, trim2, trim1, trim0, sel_500k, iref, vref", pin);
    endtask

    task run_hold(string pin, int code, int sel);
        real held_low, held_high, resumed_low, resumed_high, hold_change, resume_change;
        hold_change = 0.0;
        resume_change = 1.0e99;
        dut.noise_on = 0;
        tone_frequency = 100.0e3;
        tone_level = 0.2;
        sample_index = 0;
        repeat (int'(20.0e-6 / STEP)) tone_tick();
        for (int window = 0; window < 2; window++) begin
            make_bad(pin, 0);
            tone_tick();
            held_low = vout();
            held_high = vout();
            for (int k = 0; k < int'(3.0e-6 / STEP); k++) begin
                if (k == int'(1.5e-6 / STEP)) make_bad(pin, 1);
                tone_tick();
                if (vout() < held_low) held_low = vout();
                if (vout() > held_high) held_high = vout();
            end
            {trim3, trim2, trim1, trim0} = code;
            sel_500k = sel;
            iref = 10.0e-6;
            vref = 0.3;
            tone_tick();
            resumed_low = vout();
            resumed_high = vout();
            repeat (int'(3.0e-6 / STEP)) begin
                tone_tick();
                if (vout() < resumed_low) resumed_low = vout();
                if (vout() > resumed_high) resumed_high = vout();
            end
            if (held_high - held_low > hold_change) hold_change = held_high - held_low;
            if (resumed_high - resumed_low < resume_change) resume_change = resumed_high - resumed_low;
        end
        $display("hold_change_v = %.6e", hold_change);
        $display("resume_change_v = %.6e", resume_change);
    endtask

    // vdd below 3.0 V for two windows: outputs at vss, no supply current, then back

    task run_brownout();
        real off_current, off_output, on_current;
        off_current = 0.0;
        off_output = 0.0;
        dut.noise_on = 0;
        tone_frequency = 100.0e3;
        tone_level = 0.2;
        sample_index = 0;
        repeat (int'(20.0e-6 / STEP)) tone_tick();
        on_current = dut.supply_current;
        for (int window = 0; window < 2; window++) begin
            vdd = 2.9;
            tone_tick();
            repeat (int'(2.0e-6 / STEP)) begin
                tone_tick();
                if (dut.supply_current > off_current) off_current = dut.supply_current;
                if ($abs(outp - vss) > off_output) off_output = $abs(outp - vss);
                if ($abs(outn - vss) > off_output) off_output = $abs(outn - vss);
            end
            vdd = 3.3;
            repeat (int'(20.0e-6 / STEP)) tone_tick();
            if (dut.supply_current < on_current) on_current = dut.supply_current;
        end
        $display("on_current_a = %.6e", on_current);
        $display("off_current_a = %.6e", off_current);
        $display("off_output_v = %.6e", off_output);
        $display("resumed_output_v = %.6e", $abs(vout()));
    endtask

    initial begin
        string mode_text, noise_text, thd_text, hold_pin;
        int modes, code, sel;
        real noise_record, noise_drop;

        modes = 0;
        if ($value$plusargs("edge%s", mode_text)) begin
            modes++;
            if (mode_text != "") $fatal(1, "+edge%s: +edge takes no value", mode_text);
        end
        if ($value$plusargs("noise%s", noise_text)) begin
            modes++;
            if (noise_text != "") begin
                mode_text = noise_text.substr(1, noise_text.len() - 1);
                if (noise_text[0] != "=" || !is_real(mode_text))
                    $fatal(1, "+noise%s: expected +noise or +noise=RECORD_S", noise_text);
                noise_record = mode_text.atoreal();
                if (!(noise_record >= 100.0 * STEP)) $fatal(1, "+noise%s: the record must be 100 steps or more", noise_text);
            end
        end
        if ($value$plusargs("brownout%s", mode_text)) begin
            modes++;
            if (mode_text != "") $fatal(1, "+brownout%s: +brownout takes no value", mode_text);
        end
        if ($value$plusargs("thd%s", thd_text)) begin
            modes++;
            if (thd_text.len() < 2 || thd_text[0] != "=") $fatal(1, "+thd%s: expected +thd=LEVEL_VPP,FREQ_HZ", thd_text);
            thd_text = thd_text.substr(1, thd_text.len() - 1);
        end
        if ($value$plusargs("hold%s", hold_pin)) begin
            modes++;
            if (hold_pin.len() < 2 || hold_pin[0] != "=") $fatal(1, "+hold%s: expected +hold=PIN", hold_pin);
            hold_pin = hold_pin.substr(1, hold_pin.len() - 1);
        end
        if (modes != 1)
            $fatal(1, "expected exactly one of +edge, +noise[=RECORD_S], +thd=LEVEL_VPP,FREQ_HZ, +hold=PIN, +brownout, found %0d", modes);
        code = whole_plusarg("code", 0, 15);
        sel = whole_plusarg("sel", 0, 1);
        range_scale = sel ? 2.0 : 1.0;
        if (noise_text == "") noise_record = NOISE_RECORD_1M * range_scale;

        // steady drop under the noise run
        noise_drop = 0.0;
        if ($value$plusargs("drop=%s", mode_text)) begin
            if ($test$plusargs("noise") == 0) $fatal(1, "+drop=%s goes with +noise only", mode_text);
            if (!is_real(mode_text) || mode_text.atoreal() > 0.2 || mode_text.atoreal() < -0.2)
                $fatal(1, "+drop=%s is not a drop from -0.2 to 0.2 V", mode_text);
            noise_drop = mode_text.atoreal();
        end

        // the transistor bench's levels
        drive(0.0);
        iref = 10.0e-6;
        vref = 0.3;
        vdd = 3.3;
        vss = 0.0;
        {trim3, trim2, trim1, trim0} = code;
        sel_500k = sel;
        #(0.5 * STEP * 1.0e9);

        if ($test$plusargs("edge")) run_edge();
        else if ($test$plusargs("noise")) run_noise(noise_record, noise_drop);
        else if ($test$plusargs("brownout")) run_brownout();
        else if ($test$plusargs("thd")) run_thd(thd_text);
        else run_hold(hold_pin, code, sel);
        $finish;
    end

endmodule
