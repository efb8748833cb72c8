// Self-checking testbench of the Irinc model

module irinc_tb;
    timeunit 1ps;
    timeprecision 1ps;

`include `IRINC_PARAMETERS

    localparam int STEP_PS = 20;
    localparam real PI = 3.14159265358979;
    localparam real TONE_HZ = 1.0e9;
    localparam real PIN_AMPLITUDE = 10.0e-3;

    real rfin, testin, vdd, vss;
    logic test_en, en;
    logic trim3, trim2, trim1, trim0;
    real outp, outn, detp, detn, detr;
    real test_amplitude;

    int passed = 0;
    int failed = 0;
    int errors_before;

    irinc #(.STEP_PS(STEP_PS)) dut (
        .RFIN(rfin), .OUTP(outp), .OUTN(outn), .TESTIN(testin), .TEST_EN(test_en), .EN(en),
        .TRIM3(trim3), .TRIM2(trim2), .TRIM1(trim1), .TRIM0(trim0),
        .DETP(detp), .DETN(detn), .DETR(detr), .VDD(vdd), .VSS(vss)
    );

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s", name);
        end
    endtask

    task automatic set_code(input int code);
        {trim3, trim2, trim1, trim0} = code[3:0];
    endtask

    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // tones half a step off the model's samples
    initial begin
        rfin = 0.0;
        testin = 0.0;
        #(STEP_PS / 2);
        forever begin
            rfin = PIN_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-12);
            testin = test_amplitude * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-12);
            #(STEP_PS);
        end
    end

    // Amplitude of OUTP - OUTN over a window of whole periods, with its level and slope removed
    task automatic differential_amplitude(input int periods, output real amplitude, output bit all_finite);
        int samples;
        real t, v, s, c, middle, span;
        real sum_v, sum_x, sum_xx, sum_vx, sum_vs, sum_vc, sum_ss, sum_cc, sum_sc, sum_sx, sum_cx;
        real vs, vc, ss, cc, sc, determinant, sine, cosine;
        samples = int'(periods * 1.0e12 / TONE_HZ) / STEP_PS;
        middle = $realtime + 0.5 * samples * STEP_PS;
        span = 0.5 * samples * STEP_PS;
        sum_v = 0; sum_x = 0; sum_xx = 0; sum_vx = 0; sum_vs = 0; sum_vc = 0;
        sum_ss = 0; sum_cc = 0; sum_sc = 0; sum_sx = 0; sum_cx = 0;
        all_finite = 1'b1;
        repeat (samples) begin
            t = ($realtime - STEP_PS) * 1.0e-12;
            v = outp - outn;
            if (!finite(outp) || !finite(outn) || !finite(detp) || !finite(detn) || !finite(detr))
                all_finite = 1'b0;
            s = $sin(2.0 * PI * TONE_HZ * t);
            c = $cos(2.0 * PI * TONE_HZ * t);
            t = ($realtime - middle) / span;
            sum_v += v; sum_x += t; sum_xx += t * t; sum_vx += v * t;
            sum_vs += v * s; sum_vc += v * c; sum_ss += s * s; sum_cc += c * c; sum_sc += s * c;
            sum_sx += s * t; sum_cx += c * t;
            #(STEP_PS);
        end
        // take the slope out of the tone's correlations, the mean is orthogonal over whole periods
        vs = sum_vs - sum_vx * sum_sx / sum_xx;
        vc = sum_vc - sum_vx * sum_cx / sum_xx;
        ss = sum_ss - sum_sx * sum_sx / sum_xx;
        cc = sum_cc - sum_cx * sum_cx / sum_xx;
        sc = sum_sc - sum_sx * sum_cx / sum_xx;
        determinant = ss * cc - sc * sc;
        sine = (vs * cc - vc * sc) / determinant;
        cosine = (vc * ss - vs * sc) / determinant;
        amplitude = $sqrt(sine * sine + cosine * cosine);
    endtask

    // settled differential gain of the parameter file at 1 GHz
    function automatic real expected_gain(input real cs_gain, input real cs_pole_hz);
        real cg_x, cs_x, cg_re, cg_im, cs_re, cs_im;
        cg_x = TONE_HZ / CG_POLE_HZ;
        cs_x = TONE_HZ / cs_pole_hz;
        cg_re = CG_GAIN / (1.0 + cg_x * cg_x);
        cg_im = -CG_GAIN * cg_x / (1.0 + cg_x * cg_x);
        cs_re = -cs_gain / (1.0 + cs_x * cs_x);
        cs_im = cs_gain * cs_x / (1.0 + cs_x * cs_x);
        return $sqrt((cg_re - cs_re) ** 2 + (cg_im - cs_im) ** 2);
    endfunction

    task automatic gain_case(input int code, input real cs_gain, input real cs_pole_hz);
        real amplitude, expected;
        bit all_finite;
        set_code(code);
        #(int'(12.0 * GATE_TAU * 1.0e12));
        differential_amplitude(20, amplitude, all_finite);
        expected = expected_gain(cs_gain, cs_pole_hz);
        $display("tb: code %0d gain %.4f dB, parameter file %.4f dB", code, db(amplitude / PIN_AMPLITUDE), db(expected));
        check($sformatf("code %0d gain within 0.02 dB of the parameter file", code),
              all_finite && magnitude(db(amplitude / PIN_AMPLITUDE) - db(expected)) < 0.02);
    endtask

`ifndef VERILATOR
    // An X or Z on a control pin must raise one error and hold the state
    task automatic unknown_case(input string name, input int which, input logic value);
        real amplitude, reference;
        bit all_finite;
        int code_before;
        bit enabled_before, test_before;
        differential_amplitude(4, reference, all_finite);
        errors_before = dut.control_errors;
        code_before = dut.trim_code;
        enabled_before = dut.enabled;
        test_before = dut.test_mode;
        case (which)
            0: trim0 = value;
            1: trim1 = value;
            2: trim2 = value;
            3: trim3 = value;
            4: en = value;
            5: test_en = value;
            default: ;
        endcase
        #100000;
        differential_amplitude(4, amplitude, all_finite);
        $display("tb: %s = %b, amplitude %.4f dB against %.4f dB before", name, value, db(amplitude / PIN_AMPLITUDE),
                 db(reference / PIN_AMPLITUDE));
        check($sformatf("%s = %b raises one error", name, value), dut.control_errors == errors_before + 1);
        check($sformatf("%s = %b holds the state", name, value),
              dut.trim_code == code_before && dut.enabled == enabled_before && dut.test_mode == test_before);
        check($sformatf("%s = %b keeps the gain and no NaN", name, value),
              all_finite && magnitude(db(amplitude / reference)) < 0.01);
    endtask
`endif

    initial begin
        real amplitude, settled, early;
        bit all_finite;
        real wake_ps;

        dut.noise_enable = 1'b0;
        vdd = SUPPLY;
        vss = 0.0;
        en = 1'b1;
        test_en = 1'b0;
        test_amplitude = 0.0;
        set_code(8);
        wake_ps = WAKE_TIME * 1.0e12;
        #(int'(6.0 * wake_ps));

        // gain at codes 0, 8 and 15
        $display("tb: case gain against the parameter file %s", `IRINC_PARAMETERS);
        gain_case(0, CS_GAIN_00, CS_POLE_HZ_00);
        gain_case(15, CS_GAIN_15, CS_POLE_HZ_15);
        gain_case(8, CS_GAIN_08, CS_POLE_HZ_08);

`ifndef VERILATOR
        // X and Z on each control pin, then a valid code again
        $display("tb: case X and Z on the control pins");
        unknown_case("TRIM0", 0, 1'bx);
        trim0 = 1'b0;
        unknown_case("TRIM1", 1, 1'bz);
        trim1 = 1'b0;
        unknown_case("TRIM2", 2, 1'bx);
        trim2 = 1'b0;
        unknown_case("TRIM3", 3, 1'bz);
        trim3 = 1'b1;
        unknown_case("EN", 4, 1'bx);
        en = 1'b1;
        unknown_case("EN", 4, 1'bz);
        en = 1'b1;
        unknown_case("TEST_EN", 5, 1'bx);
        test_en = 1'b0;
        unknown_case("TEST_EN", 5, 1'bz);
        test_en = 1'b0;
        set_code(15);
        #(int'(12.0 * GATE_TAU * 1.0e12));
        differential_amplitude(20, amplitude, all_finite);
        check("a valid code after X gives its gain without NaN",
              all_finite && magnitude(db(amplitude / PIN_AMPLITUDE) - db(expected_gain(CS_GAIN_15, CS_POLE_HZ_15))) < 0.02);
        check("no error without X or Z", dut.control_errors == errors_before + 1);
        set_code(8);
        #(int'(12.0 * GATE_TAU * 1.0e12));
`else
        $display("tb: X and Z cases run in Icarus, because Verilator holds two states");
`endif

        // EN low: outputs at VDD, detectors at 0, no injection in test mode
        $display("tb: case EN low");
        test_en = 1'b1;
        test_amplitude = 0.3;
        en = 1'b0;
        #100000;
        check("OUTP and OUTN at VDD with EN low", outp == vdd && outn == vdd);
        check("detectors at 0 V with EN low and TEST_EN high", detp == 0.0 && detn == 0.0 && detr == 0.0);
        differential_amplitude(4, amplitude, all_finite);
        check("no signal with EN low", all_finite && amplitude < 1.0e-12);
        test_en = 1'b0;
        test_amplitude = 0.0;

        // no supply: off as with EN low
        $display("tb: case supply absent");
        en = 1'b1;
        vdd = 0.5;
        #100000;
        check("outputs at VDD and detectors at 0 with VDD at 0.5 V",
              outp == 0.5 && outn == 0.5 && detp == 0.0 && detn == 0.0 && detr == 0.0);
        en = 1'b0;
        vdd = SUPPLY;
        #100000;

        // EN rising: within 0.5 dB just after WAKE_TIME, not before
        $display("tb: case EN rising, wake time %.4f us", WAKE_TIME * 1.0e6);
        en = 1'b1;
        #(int'(0.8 * wake_ps) - 4000);
        differential_amplitude(4, early, all_finite);
        #(int'(0.3 * wake_ps));
        differential_amplitude(4, amplitude, all_finite);
        #(int'(6.0 * wake_ps));
        differential_amplitude(20, settled, all_finite);
        $display("tb: amplitude %.3f dB at 0.8 wake times, %.3f dB at 1.1 wake times, against settled",
                 db(early / settled), db(amplitude / settled));
        check("gain more than 0.5 dB short at 0.8 wake times", db(early / settled) < -0.5);
        check("gain within 0.5 dB at 1.1 wake times", magnitude(db(amplitude / settled)) <= 0.5);
        check("settled gain back to code 8", all_finite
              && magnitude(db(settled / PIN_AMPLITUDE) - db(expected_gain(CS_GAIN_08, CS_POLE_HZ_08))) < 0.02);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
