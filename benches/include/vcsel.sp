* Bench VCSEL: 1.6 V knee held over temperature, 40 ohm, 0.4 pF across the junction
.subckt bench_vcsel ANODE CATHODE
* The knee is a smooth diode-like curve with a fixed 25 mV scale, so it does not move with temperature.
bjunction ANODE SENSE i = 0.025 * ln(1 + exp((v(ANODE, JUNCTION) - 1.6) / 0.025))
vsense SENSE JUNCTION 0
cjunction ANODE JUNCTION 0.4p
rseries JUNCTION CATHODE 40
.ends bench_vcsel
