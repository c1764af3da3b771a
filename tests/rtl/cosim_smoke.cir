* wur_logic co-simulation smoke test: ngspice d_cosim running Icarus
*
* Not a product bench: the taps come from ideal sources. A 5 MHz "ring" runs
* 30% slower on carrier chips: preamble 1010, data 1001, chips of 10 us, the
* first at 125.37 us; pd falls at 5 us and the ring starts at 6 us.
* Expected: preset falls on the 40th reference edge after the pd fall
* (44.5 us), ready rises on the 100th (104.5 us), and 8 strobes before
* 222 us with CHIP = 1,0,1,0,1,0,0,1, and WAKE low. (The logic goes on to the
* ninth and tenth chips, which carry no carrier: the off,off pair is an
* erasure that ends the packet with the tenth strobe at 237.5 us and starts a
* 4-cycle PRESET pulse there, as the stream bench's smoke8 shows; the run stops
* before them.)
* Prints the measurements and "smoke_errors = 0" when all of them hold.
* Run from the repository root after `make rtl`:
*   ngspice -b tests/rtl/cosim_smoke.cir

* ---- outside world, ideal sources with 1 ns edges
* reference 1 MHz, rising edges at 0.5 us + n us
Vclk clk 0 PULSE(0 1.2 0.5u 1n 1n 0.499u 1u)
Vpd  pd  0 PWL(0 1.2 5u 1.2 5.001u 0)
Vlo  lo  0 0
Vhi  hi  0 1.2

* ring phase in periods: 5 periods a us, 3.5 on carrier chips
Vph ph 0 PWL(0 0 6u 0 125.37u 596.85 135.37u 631.85 145.37u 681.85
+ 155.37u 716.85 165.37u 766.85 175.37u 801.85 185.37u 851.85 195.37u 901.85
+ 205.37u 936.85 240u 1110)

* five taps, each a square wave at the ring frequency, a tenth of a period apart,
* all low before the ring starts; tanh gives edges of about 1.6 ns at 5 MHz
Bt0 t0 0 V = 0.6 + 0.6*tanh(40*sin(2*pi*(v(ph) - 0.05)))
Bt1 t1 0 V = 0.6 + 0.6*tanh(40*sin(2*pi*(v(ph) - 0.15)))
Bt2 t2 0 V = 0.6 + 0.6*tanh(40*sin(2*pi*(v(ph) - 0.25)))
Bt3 t3 0 V = 0.6 + 0.6*tanh(40*sin(2*pi*(v(ph) - 0.35)))
Bt4 t4 0 V = 0.6 + 0.6*tanh(40*sin(2*pi*(v(ph) - 0.45)))

* ---- bridges at 1.2 V (XSPICE bridges default to 1 ns of delay)
.model adc12 adc_bridge(in_low=0.6 in_high=0.6)
.model dac12 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)
aadc [clk pd t0 t1 t2 t3 t4 lo hi] [dclk dpd dt0 dt1 dt2 dt3 dt4 dlo dhi] adc12

* ---- the logic: din = {addr[15:0], tap[4:0], pd, clk_ref}, dout = {wake, chip_stb,
* chip, ready, preset}. d_cosim maps a vector port MSB first, so the lists run
* from addr[15] down to clk_ref, and from wake down to preset. addr = 0x1234.
.model dut d_cosim simulation="ivlng" sim_args=["build/rtl/wur_logic_cosim.vvp"]
adut [dlo dlo dlo dhi dlo dlo dhi dlo dlo dlo dhi dhi dlo dhi dlo dlo
+     dt4 dt3 dt2 dt1 dt0 dpd dclk]
+    [dwake dstb dchip drdy dpre] null dut

adac [dwake dstb dchip drdy dpre] [wake stb chip rdy pre] dac12

.control
set num_threads=1
save clk pd t0 pre rdy stb chip wake
tran 1n 222u 0 2n
echo "analysis time of the run:"
rusage time
meas tran t_pre  when v(pre)=0.6 fall=1
meas tran t_rdy  when v(rdy)=0.6 rise=1
meas tran n_wake max v(wake)
meas tran s1 when v(stb)=0.6 rise=1
meas tran s2 when v(stb)=0.6 rise=2
meas tran s3 when v(stb)=0.6 rise=3
meas tran s4 when v(stb)=0.6 rise=4
meas tran s5 when v(stb)=0.6 rise=5
meas tran s6 when v(stb)=0.6 rise=6
meas tran s7 when v(stb)=0.6 rise=7
meas tran s8 when v(stb)=0.6 rise=8
meas tran c1 find v(chip) when v(stb)=0.6 fall=1
meas tran c2 find v(chip) when v(stb)=0.6 fall=2
meas tran c3 find v(chip) when v(stb)=0.6 fall=3
meas tran c4 find v(chip) when v(stb)=0.6 fall=4
meas tran c5 find v(chip) when v(stb)=0.6 fall=5
meas tran c6 find v(chip) when v(stb)=0.6 fall=6
meas tran c7 find v(chip) when v(stb)=0.6 fall=7
meas tran c8 find v(chip) when v(stb)=0.6 fall=8
* strobes = rising crossings of v(stb) (a failed .meas keeps an old value, so count too)
let hi = v(stb) gt 0.6
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0
let nstb = mean(up) * length(up)
print nstb
* expected: 8 strobes, CHIP = 1,0,1,0,1,0,0,1, preset falling at 44.5 us, ready rising at 104.5 us
let ok = (nstb eq 8) & (c1 gt 0.6) & (c2 lt 0.6) & (c3 gt 0.6) & (c4 lt 0.6)
let ok = ok & (c5 gt 0.6) & (c6 lt 0.6) & (c7 lt 0.6) & (c8 gt 0.6) & (n_wake lt 0.6)
let ok = ok & (abs(t_pre - 44.5u) lt 0.1u) & (abs(t_rdy - 104.5u) lt 0.1u)
if ok
  echo "smoke_errors = 0"
else
  echo "smoke_errors = 1"
end
.endc
.end
