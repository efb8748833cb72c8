// Command harness around the Irinc model

// Reading of harness commands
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

module irinc_harness;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int STEP_PS = 20;
    localparam real PI = 3.14159265358979;
    localparam int STDIN = 32'h8000_0000;
    localparam int STDOUT = 32'h8000_0001;

    real rfin, testin, vdd;
    logic test_en, en;
    logic [3:0] trim;
    real outp, outn, detp, detn, detr;

    real rf_amplitude, rf_hz, test_amplitude, test_hz;

    irinc #(.STEP_PS(STEP_PS)) dut (
        .RFIN(rfin), .OUTP(outp), .OUTN(outn), .TESTIN(testin), .TEST_EN(test_en), .EN(en),
        .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
        .DETP(detp), .DETN(detn), .DETR(detr), .VDD(vdd), .VSS(0.0)
    );

    // tone generators, half a step off the model's samples
    initial begin
        rfin = 0.0;
        testin = 0.0;
        #(STEP_PS / 2);
        forever begin
            rfin = rf_amplitude * $sin(2.0 * PI * rf_hz * $realtime * 1.0e-12);
            testin = test_amplitude * $sin(2.0 * PI * test_hz * $realtime * 1.0e-12);
            #(STEP_PS);
        end
    end

    // lock-in of both outputs at one frequency, and the detectors' means
    task automatic measure(input real window_ns, input real hz);
        int samples;
        real phase, c, s;
        real sum_c, sum_s, sum_cc, sum_ss, sum_cs;
        real p_c, p_s, p_sum, n_c, n_s, n_sum;
        real detp_sum, detn_sum, detr_sum;
        real determinant, p_i, p_q, n_i, n_q, p_mean, n_mean;

        samples = int'(window_ns * 1000.0 / STEP_PS);
        if (samples < 2) $fatal(1, "harness: measure window %f ns is too short", window_ns);
        sum_c = 0.0; sum_s = 0.0; sum_cc = 0.0; sum_ss = 0.0; sum_cs = 0.0;
        p_c = 0.0; p_s = 0.0; p_sum = 0.0; n_c = 0.0; n_s = 0.0; n_sum = 0.0;
        detp_sum = 0.0; detn_sum = 0.0; detr_sum = 0.0;
        repeat (samples) begin
            // an output read here was computed from the input set one step earlier
            phase = 2.0 * PI * hz * ($realtime - STEP_PS) * 1.0e-12;
            c = $cos(phase);
            s = $sin(phase);
            sum_c += c;
            sum_s += s;
            sum_cc += c * c;
            sum_ss += s * s;
            sum_cs += c * s;
            p_c += outp * c;
            p_s += outp * s;
            p_sum += outp;
            n_c += outn * c;
            n_s += outn * s;
            n_sum += outn;
            detp_sum += detp;
            detn_sum += detn;
            detr_sum += detr;
            #(STEP_PS);
        end

        // least squares v = mean + q sin + i cos, so a part period or a DC level leaks nothing
        p_mean = p_sum / samples;
        n_mean = n_sum / samples;
        p_c -= p_mean * sum_c;
        p_s -= p_mean * sum_s;
        n_c -= n_mean * sum_c;
        n_s -= n_mean * sum_s;
        sum_cc -= sum_c * sum_c / samples;
        sum_ss -= sum_s * sum_s / samples;
        sum_cs -= sum_c * sum_s / samples;
        determinant = sum_cc * sum_ss - sum_cs * sum_cs;
        if (determinant <= 0.0) $fatal(1, "harness: window too short to resolve %f Hz", hz);
        p_i = (p_c * sum_ss - p_s * sum_cs) / determinant;
        p_q = (p_s * sum_cc - p_c * sum_cs) / determinant;
        n_i = (n_c * sum_ss - n_s * sum_cs) / determinant;
        n_q = (n_s * sum_cc - n_c * sum_cs) / determinant;
        $fdisplay(STDOUT, "measured outp_i %.9e outp_q %.9e outn_i %.9e outn_q %.9e outp_dc %.9e outn_dc %.9e detp %.9e detn %.9e detr %.9e",
                  p_i, p_q, n_i, n_q, p_mean, n_mean,
                  detp_sum / samples, detn_sum / samples, detr_sum / samples);
        $fflush(STDOUT);
    endtask

    // commands from the standard input, one a line
    initial begin
        string line, command;
        int count, value;
        real first, second;
        bit ok_first, ok_second;
        string words [$];
        trim = 4'd8;
        test_en = 1'b0;
        en = 1'b1;
        vdd = dut.SUPPLY;
        rf_amplitude = 0.0;
        rf_hz = 1.0e9;
        test_amplitude = 0.0;
        test_hz = 1.0e9;
        #(STEP_PS / 2);
        forever begin
            line = "";
            count = $fgets(line, STDIN);
            if (count == 0) $finish;
            irinc_text::split_words(line, words);
            if (words.size() == 0) continue;
            command = words[0];
            count = words.size();
            first = 0.0;
            ok_first = 1'b0;
            if (count > 1) first = irinc_text::to_number(words[1], ok_first);
            second = 0.0;
            ok_second = 1'b0;
            if (count > 2) second = irinc_text::to_number(words[2], ok_second);
            if ((count > 1 && !ok_first) || (count > 2 && !ok_second) || count > 3)
                $fatal(1, "harness: command cannot be read: %s", line);
            case (command)
                "trim": begin
                    if (count != 2 || first < 0 || first > 15 || first != $floor(first))
                        $fatal(1, "harness: bad command: %s", line);
                    trim = 4'(int'(first));
                end
                "test_en": begin
                    if (count != 2) $fatal(1, "harness: bad command: %s", line);
                    test_en = (first != 0.0);
                end
                "en": begin
                    if (count != 2) $fatal(1, "harness: bad command: %s", line);
                    en = (first != 0.0);
                end
                "vdd": begin
                    if (count != 2 || first < 0) $fatal(1, "harness: bad command: %s", line);
                    vdd = first;
                end
                "noise": begin
                    if (count != 2) $fatal(1, "harness: bad command: %s", line);
                    dut.noise_enable = (first != 0.0);
                end
                "rf": begin
                    if (count != 3) $fatal(1, "harness: bad command: %s", line);
                    rf_amplitude = first;
                    rf_hz = second;
                end
                "test": begin
                    if (count != 3) $fatal(1, "harness: bad command: %s", line);
                    test_amplitude = first;
                    test_hz = second;
                end
                "wait": begin
                    if (count != 2 || first < 0) $fatal(1, "harness: bad command: %s", line);
                    value = int'(first * 1000.0 / STEP_PS);
                    repeat (value) #(STEP_PS);
                end
                "measure": begin
                    if (count != 3) $fatal(1, "harness: bad command: %s", line);
                    measure(first, second);
                end
                "quit": $finish;
                default: $fatal(1, "harness: unknown command: %s", line);
            endcase
            $fdisplay(STDOUT, "done %s", command);
            $fflush(STDOUT);
        end
    end
endmodule
