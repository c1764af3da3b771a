* logic.inc: the detection logic as the whole-receiver benches run it: the 1-MHz reference with 2-ns
* edges behind 50 ohm, and the RTL in Icarus through d_cosim, reading PD (the crossing buffer's output)
* and the five taps through bridges at DVDD/2 and driving preset_l (to the PRESET buffer), chip,
* chip_stb, ready, wake.

vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk_pin 50
cclk clk_pin 0 5f

aadc [clk_pin pd tap4 tap3 tap2 tap1 tap0] [d_clk d_pd d_t4 d_t3 d_t2 d_t1 d_t0] adcb
.model adcb adc_bridge in_low = {0.5 * dvdd} in_high = {0.5 * dvdd} rise_delay = 10p fall_delay = 10p
* node address 0x1234 (ADDR[15:0] = 0001 0010 0011 0100, the first sixteen nodes of the instance)
ahi d_one pu
.model pu d_pullup
alo d_zero pdn
.model pdn d_pulldown
* the vector order is the wrapper's: {addr[15:0], tap[4:0], pd, clk_ref} and {wake, chip_stb, chip, ready, preset}
alogic [d_zero d_zero d_zero d_one d_zero d_zero d_one d_zero d_zero d_zero d_one d_one d_zero d_one d_zero d_zero d_t4 d_t3 d_t2 d_t1 d_t0 d_pd d_clk]
+ [d_wake d_stb d_chip d_ready d_preset] null logic
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/wur_logic_cosim.vvp"]
adac [d_wake d_stb d_chip d_ready d_preset] [wake chip_stb chip ready preset_l] dacb
.model dacb dac_bridge out_low = 0 out_high = {dvdd} t_rise = 1n t_fall = 1n

