* Output loads: VCSEL biased at 2 mA from the bench, 50 ohm dummy, a 0.3 pF pad on each pin
* Both hang from VLD, which the bench sets to the supply voltage from a source of its own.
xvcsel vld cathode bench_vcsel
ivbias cathode 0 2m
vsensep cathode outp 0
cpadp outp 0 0.3p
rdummy vld dummy 50
vsensen dummy outn 0
cpadn outn 0 0.3p
