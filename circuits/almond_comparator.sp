* Almond calibration comparator
.subckt almond_comparator SWREP VOVN CMP_CLK CMP_OUT IBIAS VDD DVDD VSS

* clock inverter on DVDD
Xclock_p clock_bar CMP_CLK DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ wide, 0.3 V of overdrive at dvdd 1.08 and -40 C
Xclock_n clock_bar CMP_CLK VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ hv vth near 0.7 V at ss -40 C

Xwire_clock_in CMP_CLK VSS cparasitic c=20f

* clock level shifter to VDD
Xshift_a shift_x CMP_CLK VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ overpowers shift_pa with DVDD on its gate
Xshift_b shift_y clock_bar VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ overpowers shift_pb with DVDD on its gate
Xshift_pa shift_x shift_y VDD VDD sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak and long so the NMOS wins
Xshift_pb shift_y shift_x VDD VDD sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak and long so the NMOS wins

* clock buffer
Xbuffer1_p clock_mid shift_y VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the shifter
Xbuffer1_n clock_mid shift_y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the shifter
Xbuffer2_p clock_high clock_mid VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ drives the tail and four reset gates
Xbuffer2_n clock_high clock_mid VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the tail and four reset gates
Xwire_clock clock_high VSS cparasitic c=20f

* input filters, alike on both sides
* The latch still kicks both inputs by about 20 mV through the pre-amplifier's gates. SWREP is a resistor tap
* and VOVN a loop output with M_TH's gates on it, so the two recovered differently, and with M_TH at 528u the
* comparator decided as if it had 5 mV of offset. Behind 2k each, the kick sees the two local capacitors. With 10k
* the comparator bench found 1 mV of hysteresis in two of 20 samples, and capacitors alone broke the search.
Xfilter_rp SWREP SWREP_IN VSS rppd w=0.5u l=4u $ 2k
Xfilter_cp SWREP_IN VSS cap_cmim w=25u l=25u $ 0.94 pF
Xfilter_rn VOVN VOVN_IN VSS rppd w=0.5u l=4u $ 2k
Xfilter_cn VOVN_IN VSS cap_cmim w=25u l=25u $ 0.94 pF

* static pre-amplifier
* It is always on, so SWREP and VOVN see no charge when the latch fires. Without it the tail's
* kick pulled VOVN from 1.8 to 1.0 V through M_TH's few kohm, and every decision was lost.
Xpre_p pre_n SWREP_IN pre_tail VSS sg13_hv_nmos w=256u l=8u ng=32 as=51.04p ad=48.64p ps=284.8u pd=268.2u $ 0.15 mV vth sigma, sets the offset
Xpre_n pre_p VOVN_IN pre_tail VSS sg13_hv_nmos w=256u l=8u ng=32 as=51.04p ad=48.64p ps=284.8u pd=268.2u $ 0.15 mV vth sigma, sets the offset
Xpre_tail pre_tail IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 50 uA, 25 uA a side
Xpre_load_p VDD pre_p VSS rppd w=0.5u l=80u $ 40k, 1 V below VDD, gain near 20
Xpre_load_n VDD pre_n VSS rppd w=0.5u l=80u $ 40k, 1 V below VDD, gain near 20

* StrongARM
Xtail tail clock_high VSS VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ limits the pair's overdrive, fast enough at ss 85 C
Xinput_p drain_p pre_p tail VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ behind the pre-amplifier's gain
Xinput_n drain_n pre_n tail VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ behind the pre-amplifier's gain
Xlatch_np out_p out_n drain_p VSS sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ wide so its mismatch stays small, short for speed
Xlatch_nn out_n out_p drain_n VSS sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ wide so its mismatch stays small, short for speed
Xlatch_pp out_p out_n VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ engages late, so its mismatch matters less
Xlatch_pn out_n out_p VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ engages late, so its mismatch matters less
Xreset_out_p out_p clock_high VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um long so its turn-off spread stays small
Xreset_out_n out_n clock_high VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um long so its turn-off spread stays small
Xreset_drain_p drain_p clock_high VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um long so its turn-off spread stays small
Xreset_drain_n drain_n clock_high VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um long so its turn-off spread stays small
Xwire_out_p out_p VSS cparasitic c=5f
Xwire_out_n out_n VSS cparasitic c=5f

* output inverters
* Both StrongARM outputs see one small inverter each, so their load does not depend on the state the latch holds.
Xsense_pp set out_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the StrongARM
Xsense_pn set out_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the StrongARM
Xsense_np clear out_p VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the StrongARM
Xsense_nn clear out_p VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the StrongARM

* SR latch
Xset_n hold_bar set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, the latch is not critical
Xset_n2 hold_bar hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
Xset_p set_mid set VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
Xset_p2 hold_bar hold set_mid VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
Xclear_n hold clear VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, the latch is not critical
Xclear_n2 hold hold_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
Xclear_p clear_mid clear VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair
Xclear_p2 hold hold_bar clear_mid VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series pair

* output down-shifter on DVDD
Xoutput1_p output_mid hold DVDD DVDD sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ only DVDD of drive at ss -40 C
Xoutput1_n output_mid hold VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ VDD on its gate
Xoutput2_p CMP_OUT output_mid DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ drives the logic input and its wire
Xoutput2_n CMP_OUT output_mid VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the logic input and its wire
Xwire_output CMP_OUT VSS cparasitic c=20f

.ends almond_comparator
