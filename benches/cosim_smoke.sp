* Almond calibration logic through d_cosim against a behavioural comparator
.param dvdd=1.2 target=19.3

vdvdd dvdd 0 {dvdd}

* clock and reset
vclk clk_source 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
rclk clk_source clk 1k
cclk clk 0 50f
vrst rst_source 0 pulse(0 {dvdd} 520n 2n 2n 1 2)
rrst rst_source rst_n 1k
crst rst_n 0 50f

* behavioural DAC and comparator
* The swing is code + 1/2 once DONE is high, as in almond_vtoi, and the target is in the same units.
bcode code 0 v=(16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {dvdd}
bswing swing 0 v=v(code) + 0.5 * v(done) / {dvdd}
bcmp cmp_source 0 v={dvdd/2} * (1 + tanh(20 * (v(swing) - {target})))
rcmp cmp_source cmp 1k
ccmp cmp 0 50f

* logic
ato_logic [cmp rst_n clk] [cmp_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=100p fall_delay=100p

acal [cmp_d rst_n_d clk_d] [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
.model calibration d_cosim simulation="$ROOT/build/almond_cal_cosim.so" delay=300p

ato_analog [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done cmp_clk trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 4u

let half = v(dvdd)[0] / 2
let last = length(time) - 1
if v(done)[last] < half
  echo "error: done never rose"
  quit 1
end

* cycle 1 is the first rising clock edge after the reset release
meas tran release when v(rst_n)=$&half rise=1
meas tran edge_first when v(clk)=$&half rise=1 td=$&release
meas tran edge_second when v(clk)=$&half rise=2 td=$&release
meas tran done_time when v(done)=$&half rise=1
let period = edge_second - edge_first
let done_cycle = floor((done_time - edge_first) / period) + 1
let final_code = floor(v(code)[last] + 0.5)
echo "final_code = $&final_code"
echo "done_cycle = $&done_cycle"
.endc
.end
