honpixelreceiver self-test: the whole pixel in the dark, run by the sequencer through d_cosim
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, no light
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd test_en test_data rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* clock, reset and start
* start comes 3 us into the run so that the pixel has settled from its operating point.
vclk clk_a 0 pulse(0 {vdd} 50n 5n 5n 45n 100n)
vrst rst_a 0 pwl(0 0 1u 0 1.005u {vdd})
vstart start_a 0 pwl(0 0 3u 0 3.005u {vdd})

* bridges at half the supply
* in_low equal to in_high gives no unknown state, which d_cosim would drop.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

ainputs [clk_a rst_a start_a rxd] [clk rst_n start rxd_d] to_logic

* sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
aseq [rxd_d start rst_n clk] [errors4 errors3 errors2 errors1 errors0 pass done test_data_d test_en_d] sequencer

* injector gates, driven through the wire and driver resistance
adrive [test_en_d test_data_d] [en_drive data_drive] to_analog
ren en_drive test_en 5k
rdata data_drive test_data 5k

* results as voltages
aresults [done pass errors4 errors3 errors2 errors1 errors0] [done_a pass_a e4_a e3_a e2_a e1_a e0_a] to_analog

.control
set num_threads=1
save v(vdd) v(pd) v(rxd) v(test_en) v(test_data) v(xdut.vout) v(done_a) v(pass_a) v(e4_a) v(e3_a) v(e2_a) v(e1_a) v(e0_a)
tran 1n 30u 0 2n

* The test ends about 20 us after start, so the flags are read at the end of the run.
meas tran vsupply find v(vdd) at=29.9u
meas tran done_v find v(done_a) at=29.9u
meas tran pass_v find v(pass_a) at=29.9u
meas tran e4_v find v(e4_a) at=29.9u
meas tran e3_v find v(e3_a) at=29.9u
meas tran e2_v find v(e2_a) at=29.9u
meas tran e1_v find v(e1_a) at=29.9u
meas tran e0_v find v(e0_a) at=29.9u

* A test that never finished reports as a dead channel, so it can't pass.
* A bare > would redirect the output, so comparisons use gt.
let half = vsupply / 2
let done_bit = done_v gt half
let pass_bit = done_bit * (pass_v gt half)
let count = 16 * (e4_v gt half) + 8 * (e3_v gt half) + 4 * (e2_v gt half) + 2 * (e1_v gt half) + (e0_v gt half)
let errors_count = done_bit * count + 16 * (1 - done_bit)
echo "done = $&done_bit"
echo "pass = $&pass_bit"
echo "errors = $&errors_count"

set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(test_en) v(test_data) v(rxd) v(xdut.vout) v(pd) v(done_a)
.endc
.end
