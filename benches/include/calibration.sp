* Calibration clock, reset and almond_cal through d_cosim, driving the IP's logic pins through 1k
* Reset is released at 120 ns, and the first clock edge after it, at 150 ns, is cycle 1. A bench that
* calibrates twice sets rearm and rerelease, the times at which reset is asserted and released again.

vclk clk_source 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {release} 0 {release+1n} {dvdd} {rearm} {dvdd} {rearm+1n} 0 {rerelease} 0 {rerelease+1n} {dvdd})
rrst rst_source rst_n 1k

ato_logic [cmp_out rst_n clk] [cmp_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=100p fall_delay=100p
acal [cmp_d rst_n_d clk_d] [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
.model calibration d_cosim simulation="$ROOT/build/almond_cal_cosim.so" delay=300p
ato_analog [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done_s cmp_clk_s trim4_s trim3_s trim2_s trim1_s trim0_s] to_analog
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

rdone done_s done 1k
rcmpclk cmp_clk_s cmp_clk 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
