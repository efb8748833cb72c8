# Trim-search cases on the model

# A case is a dict with a name, its overrides of model/parameters/irinc_tt.svh and what it expects.
# An override gives a parameter a value, or "factor F" scales it; a table name (cs_gain) covers
# every code. The expectation is "least" (the tester picks the model's settled code of least
# imbalance), "reject STEP REASON" (REASON a glob of the tester's reason after "step N: "), or
# "unsettled" (the bench must see reads taken before the CS gate settled, or a wrong code).
# The optional keys are window 1 (the rises at code 8 must pass the tester's window), balance
# above|below (the model's own balance lies beyond code 15 or below code 0) and miss (the
# reason of a listed miss, which is printed and does not fail the run).
# "outward CODE DB" on cs_gain scales the CS gains so that the model's imbalance at the end code
# CODE lies DB outside the range, here 0.2 dB, inside the tester's 0.4 dB, whatever the tt file.
set model_trim_cases {
    {
        name tt
        overrides {}
        expect least
    }
    {
        name cs_gain_low
        overrides {cs_gain {factor 0.93}}
        expect least
    }
    {
        name cs_gain_high
        overrides {cs_gain {factor 1.07}}
        expect least
    }
    {
        name residual_beyond_15
        overrides {cs_gain {factor 0.85}}
        expect {reject 4 {residual * exceeds 0.40 dB}}
        window 1
        balance above
        miss {with the parameters of the assembled macro, 0.85 of the CS gain leaves less than 0.40 dB at code 15, so the part is rejected as balanced beyond code 15 instead; residual_outward_15 sets the residual by the imbalance that it leaves}
    }
    {
        name residual_outward_15
        overrides {cs_gain {outward 15 0.8}}
        expect {reject 4 {residual * exceeds 0.40 dB}}
        window 1
        balance above
    }
    {
        name balance_beyond_15
        overrides {cs_gain {outward 15 0.2}}
        expect {reject 4 {balance lies beyond code 15}}
        window 1
        balance above
    }
    {
        name balance_below_0
        overrides {cs_gain {outward 0 0.2}}
        expect {reject 4 {balance lies below code 0}}
        window 1
        balance below
    }
    {
        name dead_detector
        overrides {det_slope_n 0}
        expect {reject 2 {detn did not rise*}}
    }
    {
        name no_tone
        overrides {inject_gain 0 tap_gain 0}
        expect {reject 2 {detp *}}
    }
    {
        name baseline_drift
        overrides {det_drift 500}
        expect {reject 5 {det? baseline moved *}}
        miss {with 10 us reads and 50 us baselines, a drift of 500 V/s adds about 15 mV to the rises at code 8, so the part is rejected at step 2 instead; baseline_drift_slow sets a drift that only step 5 can see}
    }
    {
        name baseline_drift_slow
        overrides {det_drift 20}
        expect {reject 5 {det? baseline moved *}}
    }
    {
        name slow_gate
        overrides {gate_tau {factor 10}}
        expect unsettled
    }
}
