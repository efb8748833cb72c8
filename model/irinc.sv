// Irinc balun LNA, timed real-number model

// reading of the parameter file and of harness commands
package irinc_text;
    timeunit 1ps;
    timeprecision 1ps;

    // split a line into words, dropping a # comment
    function automatic void split_words(input string line, output string words [$]);
        string word;
        byte character;
        words = {};
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character == "#") break;
            if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // a whole word as a number, or ok = 0: sign, digits with one point, then an exponent
    function automatic real to_number(input string word, output bit ok);
        real value;
        int position;
        int digits;
        value = 0.0;
        position = 0;
        digits = 0;
        if (position < word.len() && word[position] inside {"+", "-"}) position++;
        while (position < word.len() && word[position] inside {["0":"9"]}) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && word[position] inside {["0":"9"]}) begin
                position++;
                digits++;
            end
        end
        ok = (digits > 0);
        if (ok && position < word.len() && word[position] inside {"e", "E"}) begin
            position++;
            if (position < word.len() && word[position] inside {"+", "-"}) position++;
            digits = 0;
            while (position < word.len() && word[position] inside {["0":"9"]}) begin
                position++;
                digits++;
            end
            ok = (digits > 0);
        end
        if (position != word.len()) ok = 1'b0;
        if (ok) ok = ($sscanf(word, "%f", value) == 1);
        return value;
    endfunction
endpackage

module irinc #(
    parameter string PARAMETERS = "irinc.params",
    parameter int STEP_PS = 20,
    parameter int SEED = 1
) (
    input  real        RFIN,
    input  real        TESTIN,
    input  logic       TEST_EN,
    input  logic [3:0] TRIM,
    output real        OUTP,
    output real        OUTN,
    output real        DETP,
    output real        DETN,
    output real        DETR
);
    timeunit 1ps;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979;
    // paths are exact in gain and phase at this frequency
    localparam real MATCHED_HZ = 1.0e9;

    real dt;

    // CG path, OUTP in phase with RFIN
    real cg_gain, cg_pole_hz, cg_vsat, outp_dc;

    // CS path against code, OUTN inverted
    real cs_gain [16];
    real cs_pole_hz [16];
    real cs_vsat [16];
    real outn_dc [16];
    real gate_tau;

    // noise, test injection and detectors
    real pin_noise;
    real inject_gain, tap_gain;
    real det_base [3];
    real det_slope [3];
    real det_tau;
    real det_drift;

    // noise can be switched off for gain runs (harness only)
    bit noise_enable = 1'b1;

    // parameter file: "name value" or "name code value" lines, # comments
    function automatic void load_parameters(input string path);
        int handle;
        int line_number;
        int index;
        string line;
        string name;
        real first;
        real second;
        bit ok_first, ok_second;
        string words [$];
        bit cs_gain_seen [16];
        bit cs_pole_seen [16];
        bit outn_dc_seen [16];
        bit cs_vsat_seen [16];
        string required [$];
        bit seen [string];
        int previous;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "irinc model: cannot open parameter file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            irinc_text::split_words(line, words);
            if (words.size() == 0) continue;
            name = words[0];
            first = 0.0;
            ok_first = 1'b0;
            if (words.size() > 1) first = irinc_text::to_number(words[1], ok_first);
            second = 0.0;
            ok_second = 1'b0;
            if (words.size() > 2) second = irinc_text::to_number(words[2], ok_second);
            if (words.size() == 3 && ok_first && ok_second) begin
                index = int'(first);
                if (real'(index) != first || index < 0 || index > 15)
                    $fatal(1, "irinc model: %s line %0d: code %s out of 0..15", path, line_number, words[1]);
                case (name)
                    "cs_gain":    begin cs_gain[index] = second;    cs_gain_seen[index] = 1; end
                    "cs_pole_hz": begin cs_pole_hz[index] = second; cs_pole_seen[index] = 1; end
                    "cs_vsat":    begin cs_vsat[index] = second;    cs_vsat_seen[index] = 1; end
                    "outn_dc":    begin outn_dc[index] = second;    outn_dc_seen[index] = 1; end
                    default: $fatal(1, "irinc model: %s line %0d: unknown table %s", path, line_number, name);
                endcase
            end else if (words.size() == 2 && ok_first) begin
                case (name)
                    "cg_gain":     cg_gain = first;
                    "cg_pole_hz":  cg_pole_hz = first;
                    "cg_vsat":     cg_vsat = first;
                    "outp_dc":     outp_dc = first;
                    "gate_tau":    gate_tau = first;
                    "pin_noise":   pin_noise = first;
                    "inject_gain": inject_gain = first;
                    "tap_gain":    tap_gain = first;
                    "det_base_p":  det_base[0] = first;
                    "det_base_n":  det_base[1] = first;
                    "det_base_r":  det_base[2] = first;
                    "det_slope_p": det_slope[0] = first;
                    "det_slope_n": det_slope[1] = first;
                    "det_slope_r": det_slope[2] = first;
                    "det_tau":     det_tau = first;
                    "det_drift":   det_drift = first;
                    // read by the benches only
                    "testin_ratio", "pin_over_source": ;
                    default: $fatal(1, "irinc model: %s line %0d: unknown parameter %s", path, line_number, name);
                endcase
                seen[name] = 1;
            end else begin
                $fatal(1, "irinc model: %s line %0d cannot be read: %s", path, line_number, line);
            end
        end
        $fclose(handle);

        // check that nothing is missing
        required = '{"cg_gain", "cg_pole_hz", "cg_vsat", "outp_dc", "gate_tau", "pin_noise",
                     "inject_gain", "tap_gain", "det_base_p", "det_base_n", "det_base_r",
                     "det_slope_p", "det_slope_n", "det_slope_r", "det_tau", "det_drift"};
        foreach (required[i])
            if (!seen.exists(required[i])) $fatal(1, "irinc model: %s has no %s", path, required[i]);
        for (int code = 0; code < 16; code++)
            if (!cs_gain_seen[code] || !cs_pole_seen[code] || !outn_dc_seen[code])
                $fatal(1, "irinc model: %s lacks the CS path at code %0d", path, code);
        if (!cs_vsat_seen[0] || !cs_vsat_seen[15])
            $fatal(1, "irinc model: %s needs cs_vsat at codes 0 and 15", path);
        if (cg_pole_hz <= 0 || cg_vsat <= 0 || gate_tau <= 0 || det_tau <= 0 || pin_noise < 0)
            $fatal(1, "irinc model: %s has a pole, limit, time constant or noise figure out of range", path);

        // compression is characterised at a few codes and taken as linear between them
        previous = 0;
        for (int code = 1; code < 16; code++) begin
            if (cs_vsat_seen[code]) begin
                for (int between = previous + 1; between < code; between++)
                    cs_vsat[between] = cs_vsat[previous]
                        + (cs_vsat[code] - cs_vsat[previous]) * (between - previous) / (code - previous);
                previous = code;
            end
        end
        for (int code = 0; code < 16; code++)
            if (cs_pole_hz[code] <= 0 || cs_vsat[code] <= 0)
                $fatal(1, "irinc model: %s has a CS pole or limit out of range at code %0d", path, code);
    endfunction

    // seeded Gaussian source (xorshift32 and Box-Muller)
    int unsigned random_state;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // one-pole low-pass, bilinear with the warp taken out at MATCHED_HZ
    real warp;

    function automatic real one_pole(input real pole_hz, input real input_now, input real input_last,
                                     input real output_last);
        real omega;
        omega = 2.0 * PI * pole_hz;
        return (omega * (input_now + input_last) - (omega - warp) * output_last) / (warp + omega);
    endfunction

    // state
    real cs_gain_now, cs_pole_now, cs_vsat_now, outn_dc_now;
    real gate_step, detector_step;
    real noise_sigma;
    real cg_in_last, cs_in_last, cg_out, cs_out;
    real enabled_at;
    bit started = 1'b0;

    initial begin
        string path;
        int seed;
        dt = STEP_PS * 1.0e-12;
        warp = 2.0 * PI * MATCHED_HZ / $tan(PI * MATCHED_HZ * dt);
        path = PARAMETERS;
        void'($value$plusargs("irinc_parameters=%s", path));
        seed = SEED;
        void'($value$plusargs("irinc_seed=%d", seed));
        random_state = (seed == 0) ? 32'd1 : seed;
        load_parameters(path);

        // input-referred noise density at the pin, white to half the sample rate
        noise_sigma = $sqrt(pin_noise / (2.0 * dt));

        // the CS gate settles through R_G into C_C and the gate
        gate_step = 1.0 - $exp(-dt / gate_tau);
        detector_step = 1.0 - $exp(-dt / det_tau);

        cg_in_last = 0.0;
        cs_in_last = 0.0;
        cg_out = 0.0;
        cs_out = 0.0;
        enabled_at = 0.0;
        OUTP = outp_dc;
        OUTN = outn_dc[8];
        DETP = 0.0;
        DETN = 0.0;
        DETR = 0.0;

        forever begin
            #(STEP_PS);
            step();
        end
    end

    always @(posedge TEST_EN) enabled_at <= $realtime * 1.0e-12;

    task automatic step();
        real pin, tap, cg_in, cs_in, drift;
        real detector_input [3];
        real target [3];

        // start settled at the code that the pins give at the first sample
        if (!started) begin
            cs_gain_now = cs_gain[TRIM];
            cs_pole_now = cs_pole_hz[TRIM];
            cs_vsat_now = cs_vsat[TRIM];
            outn_dc_now = outn_dc[TRIM];
            started = 1'b1;
        end

        // CS gain follows the code as its gate settles
        cs_gain_now += gate_step * (cs_gain[TRIM] - cs_gain_now);
        cs_pole_now += gate_step * (cs_pole_hz[TRIM] - cs_pole_now);
        cs_vsat_now += gate_step * (cs_vsat[TRIM] - cs_vsat_now);
        outn_dc_now += gate_step * (outn_dc[TRIM] - outn_dc_now);

        // pin voltage with the test tone injected and the input-referred noise
        pin = RFIN;
        if (TEST_EN) pin += inject_gain * TESTIN;
        if (noise_enable) pin += noise_sigma * gaussian();
        tap = tap_gain * TESTIN;

        // each path compresses as a tanh limit, then rolls off with one pole
        cg_in = cg_vsat * $tanh(cg_gain * pin / cg_vsat);
        cs_in = -cs_vsat_now * $tanh(cs_gain_now * pin / cs_vsat_now);
        cg_out = one_pole(cg_pole_hz, cg_in, cg_in_last, cg_out);
        cs_out = one_pole(cs_pole_now, cs_in, cs_in_last, cs_out);
        cg_in_last = cg_in;
        cs_in_last = cs_in;
        OUTP = outp_dc + cg_out;
        OUTN = outn_dc_now + cs_out;

        // square-law detectors, one pole each: rise = slope * peak^2, and the mean of 2 v^2 is peak^2
        detector_input = '{cg_out, cs_out, tap};
        drift = det_drift * ($realtime * 1.0e-12 - enabled_at);
        for (int i = 0; i < 3; i++)
            target[i] = TEST_EN ? det_base[i] + drift + det_slope[i] * 2.0 * detector_input[i] ** 2 : 0.0;
        DETP += detector_step * (target[0] - DETP);
        DETN += detector_step * (target[1] - DETN);
        DETR += detector_step * (target[2] - DETR);
    endtask
endmodule
