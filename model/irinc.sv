// Irinc balun LNA, timed real-number model

// Corner parameters, taken at elaboration
// The file is found on the include path (model/parameters), and a chip simulation selects
// another corner with +define+IRINC_PARAMETERS=\"irinc_ss_hot.svh\".
`ifndef IRINC_PARAMETERS
`define IRINC_PARAMETERS "irinc_tt.svh"
`endif

module irinc #(
    parameter int STEP_PS = 20,
    parameter int SEED = 1
) (
    input  real  RFIN,
    output real  OUTP,
    output real  OUTN,
    input  real  TESTIN,
    input  logic TEST_EN,
    input  logic EN,
    input  logic TRIM3,
    input  logic TRIM2,
    input  logic TRIM1,
    input  logic TRIM0,
    output real  DETP,
    output real  DETN,
    output real  DETR,
    input  real  VDD,
    input  real  VSS
);
    timeunit 1ps;
    timeprecision 1ps;

`include `IRINC_PARAMETERS

    localparam real PI = 3.14159265358979;

    // paths are exact in gain and phase at this frequency
    localparam real MATCHED_HZ = 1.0e9;

    // Below this supply the model is off, as with EN low, because the macro's loops cannot
    // start under about 0.9 V.
    localparam real SUPPLY_MIN = 0.9;

    // The gain comes back as 1 - exp(-t / WAKE_TAU) after EN rises, so it is within 0.5 dB
    // of its settled value exactly at WAKE_TIME, as measured on the transistors.
    localparam real WAKE_TAU = WAKE_TIME / 2.883521;

    real dt;

    // CS path against code, copied from the parameter file
    real cs_gain [16];
    real cs_pole_hz [16];
    real cs_vsat [16];
    real outn_dc [16];

    real det_base [3];
    real det_slope [3];

    // noise can be switched off for gain runs (harness and testbenches only)
    bit noise_enable = 1'b1;

    // control state, held while a pin is X or Z
    int trim_code = 8;
    bit enabled = 1'b0;
    bit test_mode = 1'b0;
    bit trim_unknown = 1'b0;
    bit en_unknown = 1'b0;
    bit test_en_unknown = 1'b0;
    int control_errors = 0;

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

    function automatic bit not_a_number(input real value);
        return value != value;
    endfunction

    // state
    real cs_gain_now, cs_pole_now, cs_vsat_now, outn_dc_now;
    real gate_step, detector_step;
    real noise_sigma;
    real cg_in_last, cs_in_last, cg_out, cs_out;
    real detector [3];
    real wake;
    realtime woke_at, test_started_at;
    bit on = 1'b0;
    bit test_on = 1'b0;

    // Check the parameters and copy the tables
    initial begin
        int seed;
        if (IRINC_FORMAT != 2)
            $fatal(1, "irinc model: %s has format %0d, the model reads format 2", `IRINC_PARAMETERS, IRINC_FORMAT);
        cs_gain = '{CS_GAIN_00, CS_GAIN_01, CS_GAIN_02, CS_GAIN_03, CS_GAIN_04, CS_GAIN_05, CS_GAIN_06, CS_GAIN_07,
                    CS_GAIN_08, CS_GAIN_09, CS_GAIN_10, CS_GAIN_11, CS_GAIN_12, CS_GAIN_13, CS_GAIN_14, CS_GAIN_15};
        cs_pole_hz = '{CS_POLE_HZ_00, CS_POLE_HZ_01, CS_POLE_HZ_02, CS_POLE_HZ_03, CS_POLE_HZ_04, CS_POLE_HZ_05,
                       CS_POLE_HZ_06, CS_POLE_HZ_07, CS_POLE_HZ_08, CS_POLE_HZ_09, CS_POLE_HZ_10, CS_POLE_HZ_11,
                       CS_POLE_HZ_12, CS_POLE_HZ_13, CS_POLE_HZ_14, CS_POLE_HZ_15};
        cs_vsat = '{CS_VSAT_00, CS_VSAT_01, CS_VSAT_02, CS_VSAT_03, CS_VSAT_04, CS_VSAT_05, CS_VSAT_06, CS_VSAT_07,
                    CS_VSAT_08, CS_VSAT_09, CS_VSAT_10, CS_VSAT_11, CS_VSAT_12, CS_VSAT_13, CS_VSAT_14, CS_VSAT_15};
        outn_dc = '{OUTN_DC_00, OUTN_DC_01, OUTN_DC_02, OUTN_DC_03, OUTN_DC_04, OUTN_DC_05, OUTN_DC_06, OUTN_DC_07,
                    OUTN_DC_08, OUTN_DC_09, OUTN_DC_10, OUTN_DC_11, OUTN_DC_12, OUTN_DC_13, OUTN_DC_14, OUTN_DC_15};
        det_base = '{DET_BASE_P, DET_BASE_N, DET_BASE_R};
        det_slope = '{DET_SLOPE_P, DET_SLOPE_N, DET_SLOPE_R};

        if (CG_GAIN <= 0 || CG_POLE_HZ <= 0 || CG_VSAT <= 0 || GATE_TAU <= 0 || DET_TAU <= 0
                || PIN_NOISE < 0 || WAKE_TIME <= 0 || SUPPLY <= SUPPLY_MIN)
            $fatal(1, "irinc model: %s has a gain, pole, limit, time or supply out of range", `IRINC_PARAMETERS);
        for (int code = 0; code < 16; code++)
            if (cs_gain[code] <= 0 || cs_pole_hz[code] <= 0 || cs_vsat[code] <= 0)
                $fatal(1, "irinc model: %s has a CS gain, pole or limit out of range at code %0d",
                       `IRINC_PARAMETERS, code);

        dt = STEP_PS * 1.0e-12;
        warp = 2.0 * PI * MATCHED_HZ / $tan(PI * MATCHED_HZ * dt);
        seed = SEED;
        void'($value$plusargs("irinc_seed=%d", seed));
        random_state = (seed == 0) ? 32'd1 : seed;

        // input-referred noise density at the pin, white to half the sample rate
        noise_sigma = $sqrt(PIN_NOISE / (2.0 * dt));

        // the CS gate settles through R_G into C_C and the gate
        gate_step = 1.0 - $exp(-dt / GATE_TAU);
        detector_step = 1.0 - $exp(-dt / DET_TAU);

        cs_gain_now = cs_gain[8];
        cs_pole_now = cs_pole_hz[8];
        cs_vsat_now = cs_vsat[8];
        outn_dc_now = outn_dc[8];
        reset_signal();
        woke_at = 0;
        test_started_at = 0;
        OUTP = 0.0;
        OUTN = 0.0;
        DETP = 0.0;
        DETN = 0.0;
        DETR = 0.0;
        $display("irinc model: parameters of corner %s from %s", CORNER, `IRINC_PARAMETERS);

        forever begin
            #(STEP_PS);
            read_controls();
            step();
        end
    end

    task automatic reset_signal();
        cg_in_last = 0.0;
        cs_in_last = 0.0;
        cg_out = 0.0;
        cs_out = 0.0;
        detector = '{0.0, 0.0, 0.0};
        wake = 0.0;
    endtask

    // Take the control pins, holding the last valid state through an X or Z
    task automatic read_controls();
        logic [3:0] trim;
        trim = {TRIM3, TRIM2, TRIM1, TRIM0};
        if ($isunknown(trim)) begin
            if (!trim_unknown) begin
                $error("irinc model: TRIM3..TRIM0 = %b at %0t ps, code %0d held", trim, $time, trim_code);
                control_errors++;
            end
            trim_unknown = 1'b1;
        end else begin
            trim_code = int'(trim);
            trim_unknown = 1'b0;
        end

        if ($isunknown(EN)) begin
            if (!en_unknown) begin
                $error("irinc model: EN = %b at %0t ps, EN %b held", EN, $time, enabled);
                control_errors++;
            end
            en_unknown = 1'b1;
        end else begin
            enabled = EN;
            en_unknown = 1'b0;
        end

        if ($isunknown(TEST_EN)) begin
            if (!test_en_unknown) begin
                $error("irinc model: TEST_EN = %b at %0t ps, TEST_EN %b held", TEST_EN, $time, test_mode);
                control_errors++;
            end
            test_en_unknown = 1'b1;
        end else begin
            test_mode = TEST_EN;
            test_en_unknown = 1'b0;
        end
    endtask

    task automatic step();
        real pin, tap, cg_in, cs_in, drift, drop_p, drop_n;
        real detector_input [3];
        real target [3];
        bit powered, was_on, was_test_on;

        // EN low or no supply turns every current off
        powered = (VDD - VSS) >= SUPPLY_MIN;
        was_on = on;
        on = powered && enabled;
        was_test_on = test_on;
        test_on = on && test_mode;
        if (!on) begin
            reset_signal();
            OUTP = VDD;
            OUTN = VDD;
            DETP = VSS;
            DETN = VSS;
            DETR = VSS;
            return;
        end
        if (!was_on) woke_at = $realtime;
        if (test_on && !was_test_on) test_started_at = $realtime;
        wake = 1.0 - $exp(-($realtime - woke_at) * 1.0e-12 / WAKE_TAU);

        // CS gain follows the code as its gate settles
        cs_gain_now += gate_step * (cs_gain[trim_code] - cs_gain_now);
        cs_pole_now += gate_step * (cs_pole_hz[trim_code] - cs_pole_now);
        cs_vsat_now += gate_step * (cs_vsat[trim_code] - cs_vsat_now);
        outn_dc_now += gate_step * (outn_dc[trim_code] - outn_dc_now);

        // pin voltage with the test tone injected and the input-referred noise
        pin = RFIN - VSS;
        if (test_on) pin += INJECT_GAIN * (TESTIN - VSS);
        if (noise_enable) pin += noise_sigma * gaussian();
        tap = test_on ? TAP_GAIN * (TESTIN - VSS) : 0.0;

        // each path compresses as a tanh limit, then rolls off with one pole
        cg_in = CG_VSAT * $tanh(CG_GAIN * pin / CG_VSAT);
        cs_in = -cs_vsat_now * $tanh(cs_gain_now * pin / cs_vsat_now);
        cg_out = one_pole(CG_POLE_HZ, cg_in, cg_in_last, cg_out);
        cs_out = one_pole(cs_pole_now, cs_in, cs_in_last, cs_out);
        cg_in_last = cg_in;
        cs_in_last = cs_in;

        // square-law detectors, one pole each: rise = slope * peak^2, and the mean of 2 v^2 is peak^2
        detector_input = '{wake * cg_out, wake * cs_out, tap};
        drift = DET_DRIFT * ($realtime - test_started_at) * 1.0e-12;
        for (int i = 0; i < 3; i++) begin
            target[i] = test_on ? wake * det_base[i] + drift + det_slope[i] * 2.0 * detector_input[i] ** 2 : 0.0;
            detector[i] += detector_step * (target[i] - detector[i]);
        end

        // never let a NaN into the state
        if (not_a_number(cg_out) || not_a_number(cs_out) || not_a_number(cs_gain_now)
                || not_a_number(detector[0]) || not_a_number(detector[1]) || not_a_number(detector[2])) begin
            $error("irinc model: state is not a number at %0t ps, signal state cleared", $time);
            control_errors++;
            reset_signal();
            wake = 1.0;
        end

        // outputs hang from VDD through their loads
        drop_p = SUPPLY - OUTP_DC;
        drop_n = SUPPLY - outn_dc_now;
        OUTP = VDD - wake * (drop_p - cg_out);
        OUTN = VDD - wake * (drop_n - cs_out);
        DETP = VSS + detector[0];
        DETN = VSS + detector[1];
        DETR = VSS + detector[2];
    endtask
endmodule
