* Sequencer self-test through d_cosim with an RC loop-back of test_data

* Clock, reset and start
vclk clk_a 0 pulse(0 1.8 50n 5n 5n 45n 100n)
vrst rst_a 0 pwl(0 0 1u 0 1.005u 1.8)
vstart start_a 0 pwl(0 0 2u 0 2.005u 1.8)

* Bridges
* in_low equal to in_high gives no unknown state, which d_cosim would drop.
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)

ainputs [clk_a rst_a start_a rxd_a] [clk rst_n start rxd] to_logic

* Sequencer
.model sequencer d_cosim simulation="build/cosim/sequencer_cosim.so"
aseq [rxd start rst_n clk] [errors4 errors3 errors2 errors1 errors0 pass done test_data test_en] sequencer

* Loop-back, two 100 ns RC sections with a buffer between them
adata [test_data] [data_a] to_analog
r1 data_a rc1 10k
c1 rc1 0 10p
bbuf buf 0 v = 0.9 * (1 + tanh(20 * (v(rc1) - 0.9)))
r2 buf rxd_a 10k
c2 rxd_a 0 10p

* Results as voltages
aresults [done pass errors4 errors3 errors2 errors1 errors0] [done_a pass_a e4_a e3_a e2_a e1_a e0_a] to_analog

.control
set num_threads=1
tran 1n 30u 0 2n
meas tran done_v find v(done_a) at=29.9u
meas tran pass_v find v(pass_a) at=29.9u
meas tran e4_v find v(e4_a) at=29.9u
meas tran e3_v find v(e3_a) at=29.9u
meas tran e2_v find v(e2_a) at=29.9u
meas tran e1_v find v(e1_a) at=29.9u
meas tran e0_v find v(e0_a) at=29.9u
meas tran rise_delay trig v(data_a) val=0.9 rise=1 targ v(rxd_a) val=0.9 rise=1
meas tran marker_delay trig v(data_a) val=0.9 fall=23 targ v(rxd_a) val=0.9 fall=23
* A bare > would redirect the output, so comparisons use gt.
let done_bit = done_v gt 0.9
let pass_bit = pass_v gt 0.9
let errors_count = 16 * (e4_v gt 0.9) + 8 * (e3_v gt 0.9) + 4 * (e2_v gt 0.9) + 2 * (e1_v gt 0.9) + (e0_v gt 0.9)
echo "done = $&done_bit"
echo "pass = $&pass_bit"
echo "errors = $&errors_count"
.endc

.end
