# Amble-wake detection logic

rtl/wur_logic.sv, synthesisable SystemVerilog (Icarus 13; Yosys with read_slang, `make rtl_synth`).
Ports: clk_ref (1 MHz), pd (1 = off), tap[4:0] (the ring's five nodes), addr[15:0] (the node
address) in; preset, ready, chip, chip_stb, wake out. The plan is the Amble-wake architecture's
"Wake-up sequence" and "Detection logic"; this page is the block's operation, its timing and the
reason for each value. Figures marked "bench" are from the Icarus stream bench of this commit
(`make rtl_test`, RTL simulation; section "Bench").

## Reset

pd = 1 resets everything: rst is asserted at once when pd rises (or on the first clk_ref edge when
pd is high from the start, without an edge) and released by two clk_ref flops after pd falls. rst
clears the clk_ref flops and, asynchronously too, the tap-domain counters. Their release 1 to 2 us
after pd falls cannot race a tap edge in practice (the taps are low while pd is high and the ring
waits for the bias, about 20 us), and if it did, the counter would only start from another value:
counts are taken as differences, and none is used before ready. Every flop is reset, so no output is
X after reset (the reset bench starts from all-X).

Timing after pd falls, counting the rising edges of clk_ref from the first one after the fall as
edge 1: preset falls on edge PRESET_CYC (40) and ready rises on edge READY_CYC (100). A pd fall
inside the setup window of an edge moves both by one edge.

## Clock domains and crossing

One clock per flop group:

- tap[i] rising edges: g_tap[i].bin_p, gry_p (5 groups);
- tap[i] falling edges: g_tap[i].bin_n, gry_n (5 groups);
- clk_ref (1 MHz): everything else.

A timing flow sees each tap as a clock of up to 32 MHz on both edges; the only paths between domains
are gry_p/gry_n into the first synchroniser flops sy1, which are asynchronous (false paths); rst is
an asynchronous reset of all of them. Each counter keeps a binary count and a registered Gray copy
of it, so the Gray word that clk_ref sees changes by one bit per tap edge. Two clk_ref flops (sy1,
sy2) sample each Gray word (the first may go metastable on the one changing bit and then settles to
the old or the new count, both valid). The second flop's word is converted to binary and
differenced against the previous cycle's, modulo 2^W_G. W_G = 7 holds up to 127 edges a reference
cycle per counter, four times the 32 MHz that a tap reaches at the ceiling (8 MHz ring times 4).
The bits, address and re-preset added no clock, no crossing and no port: the tap domain is as
before.

## Counting

Ten counters (five taps, both edges) give ten counts a ring period. Their sum over one reference
cycle is the sub-window count c(t); S(t) = c(t-9) + ... + c(t) is the chip count of a chip whose
window ends at reference cycle t, so a new chip count is ready every cycle (ten phases a chip).
Tap edges in the cycle that ends at edge n reach S after edge n + 2 (two synchroniser flops); a
flop that reads S at edge m reads the window of edges m - 13 to m - 3.

## Idle

After ready, the chip count's mean is tracked by a first-order exponential average with a time
constant of 2^TRACK_SH cycles, held with TRACK_SH fractional bits and rounded updates (bias < 0.5
count). A departure of S from the mean by MARGIN or more, in either direction, starts the preamble
search and freezes the mean, so the average never sees a packet. It follows a drift of up to
MARGIN / 2^TRACK_SH counts a cycle without a false start (0.19 counts a cycle with the defaults).
After a failed search the mean restarts from the present chip count; after a packet or a
floor/ceiling event it is relearned after the re-preset (below).

## Preamble

Chips on, off, on, off. "On" is the direction of the first departure (pos = 1: more edges on a
carrier chip). For each alignment p = k .. k+10 (k = the departure cycle) the four chip counts
S(p), S(p+10), S(p+20), S(p+30) are read from a delay line when the last of them arrives, at cycle
p+30, by one evaluator:

- D(p) = S(p) - S(p+10) + S(p+20) - S(p+30), signed by "on" (twice the per-chip on-off difference);
- T(p) = S(p) + S(p+10) + S(p+20) + S(p+30).

The threshold is the midpoint of the mean on and mean off counts, T(p)/4; a chip is on when
4 S > T (pos = 1) or 4 S < T (pos = 0), ties off. An alignment is rejected when its first chip is
not on (design review S3), or when D(p) <= PRE_MIN. The largest D(p) wins, the earliest on a tie.
No valid alignment: back to idle.

## Chips

The four preamble chips are reported first, in order, on every other cycle (each strobe is a
separate one-cycle pulse, so an edge-counting reader sees four), then each data chip
q = p+40+10j is decided L_DEC = 9 cycles after its window ends (the delay line holds it), so every
data strobe comes after the preamble's four, with a gap. CHIP is the chip's count against the
preamble's threshold; a data chip's strobe is registered 11.4 to 12.9 us after the chip ends (bench,
every phase of its streams). Data chips are strobed until the packet ends: after its 32nd data chip, or on
the second chip of an erased bit. A full packet gives 36 strobes. CHIP is only the chip against the
threshold; the bits (below) compare chip counts instead.

The transistor bench rx sends 4 + 4 chips (1010, then data 1001) and then no carrier: its first
eight strobes are those chips in order; the logic then decides the ninth and tenth chips, both off,
strobes them as 0 and erases the pair (its difference is near 0), which ends the packet and starts
the re-preset (stream smoke8: 10 strobes, the pulse on the tenth). rx stops at 202 us, before the
ninth strobe.

## Bits

Each Manchester bit is decided at the strobe of its second chip by comparing its two chip counts at
the preamble's phase: the difference first minus second, signed by "on", is positive for a 1 (on,
off) and negative for a 0 (off, on). The margin is the whole on-off difference, and a baseline that
drifts slowly cancels between the pair's chips: stream drift_pair moves the idle count by 8% over a
weak packet (3% step); from the ninth chip on, every "on" chip reads off against the preamble's
threshold (CHIP), while every bit is right and the packet wakes.

## Erasure

A pair whose difference is under 1/ERASE_DIV (a quarter) of the preamble's per-chip on-off
difference is an erasure (2 ERASE_DIV |difference| < D(p)), and an erasure ends the packet (design
review R2, R26).

Why a quarter (estimates, Gaussian noise independent from chip to chip, the preamble's own noise
neglected; checked with scipy's normal tail): let D be the on-off step of a chip at -60 dBm and
sigma the chain's noise per chip as a bit sees it (the difference of two adjacent chips over
sqrt(2)). A pair's difference has mean D and spread sqrt(2) sigma, so a bit fails (wrong or erased)
when the difference is under D/4: probability Q(0.75 D / (sqrt(2) sigma)) = Q(0.53 D/sigma), against
Q(0.71 D/sigma) without erasure. Sixteen bits stay under 1% missed for D/sigma >= 6.08 (6.1; 0.45%
at 6.5). The front end gives D/sigma = 10.14 / 12.34 / 6.54 at tt / slow_cold / fast_hot (noise
bench, extracted core, estimate from .noise): 16 bits then miss 6e-7 / 5e-10 / 0.42% of packets
with the quarter. A half would cost Q(0.35 D/sigma): 1.0% a bit at 6.54, 15% of packets at
fast_hot.

Against that, on a false start from noise alone the preamble's D(p) is near its least (just above
PRE_MIN = 12: D(p) of 13 to 16 counts, a per-chip difference of 6.5 to 8), so the erasure bound
D(p)/8 is 1.6 to 2 counts and every pair with |difference| <= 1 count is erased. With the chip
count's noise about 2.4 counts rms at tt (design review R28), the pair's difference spreads 3.4
counts, and about a third of the bits are erased (0.34); 16 surviving bits are rare (0.66^16 =
1.3e-3), on top of the 2^-16 chance of an address match: false wakes from noise fall about a
thousandfold. A larger D(p) on a false start only raises the bound. Today's front end is noisier in
counts than R28's figure: 23.6 uV per chip as a bit sees it at tt (noise bench, CI run of caeacc4)
times the step bench's 35.5 %/mV and 501 counts at rest is about 4.2 counts, so the pair's difference
spreads about 5.9 counts; with D(p) of 13 to 20 counts on a false start the bound erases |difference|
<= 1 to 2 counts, a fifth to a third of the bits, and the fall in false wakes is between about 30 and
600 times by the same arithmetic (0.8^16 and 0.67^16; estimates). This choice is to be confirmed
by the per bench of the front-end model (later work), which counts the false wakes over its noise
record.

## Address and WAKE

The bit history is cleared when a preamble is found; the 16 bits after it, counted from it, MSB
first, are compared once, at the 16th bit, with ADDR. No shifted window is ever compared, so the
preamble's bits (1010 is valid Manchester, bits 11) cannot alias an address (design review R4:
0x1234's frame read on a sliding window also matches 0xC48D and 0x891A, 0x0000's matches 0xC000).
A match raises WAKE on the cycle of the last chip's strobe; WAKE is held until pd rises (pd resets
everything). After WAKE the logic goes on listening and decoding; WAKE stays high.

## Re-preset and relearning

After each packet (its 16th bit or an erasure) PRESET is pulsed for RP_CYC = 4 reference cycles,
starting on the cycle of the packet's last strobe, so that the amplifier, driven by a strong packet
far from its resting point, is brought back to VREF (design review R6). The idle mean is then
relearned from one chip count once the chip window holds only counts from after the pulse: the
pulse ends at edge e + 4 (e: its first edge); a chip window read at edge m spans edges m - 13 to
m - 3 (ten sub-windows, two synchroniser flops, one register), so the mean is loaded at e + 17,
RELEARN_CYC = 13 cycles after the pulse ends. The stuck-ring streams show the bound: with 12 the
window holds one sub-window from before the ring recovered, and the packet that follows at the
earliest clean window is lost (a copy with RELEARN_CYC = 12 failed stuck_floor and stuck_ceiling,
42 failures; 13 passes).

An erasure before the last bit leaves the rest of the packet on the air, and the rest holds the
preamble's pattern 1010 wherever two 1 bits or three 0 bits follow each other: listening at once,
the logic found a false preamble in it, decoded into the silence after it and missed a packet that
followed at the least gap (section "Timing"; stream early_erasure, rule patch no_tail). So after
such an erasure, when the preamble was strong (D(p) >= TAIL_MIN = 24 counts, twice PRE_MIN), the logic pulses PRESET at once,
lets the packet's remaining chip slots pass unread (state TAIL; the floor and ceiling watch goes
on), and at the slot of its last chip waits and relearns exactly as after a whole packet, without a
second pulse. After a weak preamble (D(p) < 24 counts, the range of a false start from noise:
section "Erasure") it relearns and listens at once, so a noise start costs no tail: in one 20-ms
noise-only record (white noise, 2.4 counts rms on a chip count, seed 11; a copy of the RTL counting
states) the idle mean departed 68 times and 11 false preambles were found and erased, none reached
16 bits, no tail was run, and the logic was out of idle 18% of the time, the same as without the
tail; with every erasure waited out it was 27%. This is one record of white noise, an estimate: the
per bench counts it on the model's noise.

## Floor and ceiling

While listening or deciding (idle, search, preamble, data, tail), each cycle the chip count is compared
with the count learned when READY rises: under FC_LO_8/8 = 0.5 of it (floor) or over FC_HI_8/8 = 2.0
of it (ceiling). After FC_CYC = 40 consecutive cycles beyond either (four chips), the logic abandons
any packet and re-presets and relearns as above.

- Why four chips: Manchester holds a level for two chips at most (bits 0 then 1), and a strong
  packet's "on" chips may sit at the ring's floor or ceiling; two "on" chips kept the count beyond
  a threshold for at most 23 consecutive cycles in the bench (15 and 17 at the floor, streams
  floor_cold and floor; 21 and 23 at the ceiling, ceiling_hot and ceiling; counted by a monitor in
  a copy of the RTL), so 40 cycles never fire inside a packet (design review S1), while a ring held
  at a limit by a stuck amplifier fires after four chips. A one-chip rule (10
  cycles) re-presets inside every strong packet (rule patch fc_one_chip).
- Why these thresholds: the ring's floor is 0.31 to 0.34 of its resting frequency and its ceiling
  2.97 to 3.33 times it (doc/design_notes.md, wur_osc). 0.5 and 2.0 sit near the geometric middle
  between rest and each limit, with a factor of about 1.5 to the limit and 2 to rest either way, so
  the reference may drift with temperature and supply while listening by tens of percent before a
  stuck ring is missed or a resting ring fires; a -50 dBm carrier never reaches them (it moves the
  ring about 29% at tt, design review R25). Both factors are powers of two (cheap compares).
- Why the count learned at READY: the tracked mean follows a stuck ring (a failed search restarts it
  from the present count), so a threshold on it would never fire; the count at READY is the ring at
  rest after the start-up preset, and nothing while listening moves it until pd.

## Timing (port contract)

- Strobes: the preamble's four on every other cycle once its phase is known; each data chip 11.4 to
  12.9 us after it ends (bench).
- WAKE rises on the cycle of the packet's last strobe: 11.4 to 12.9 us after the 36th chip ends.
- PRESET: high from pd's fall to edge 40; then a 4-cycle pulse starting with each packet's last
  strobe, and one after four chips at the ring's floor or ceiling (bench: its first edge 50.1 us
  after a ring stuck at 0.32 of rest began, 47.1 us at 3.1 times rest).
- Least gap between packets: 27 us from the end of one packet's last chip to the start of the next
  packet's first chip = 13 us (last strobe, worst phase: 12.9) + 4 us (pulse) + 10 us (the chip window
  that the relearned mean reads, clear of the pulse). The next packet may begin while the mean is
  still being loaded (its counts fall after that window). Run: streams b2b_ours_other and
  b2b_other_ours_phases (ten arrival phases, weak packets of either sign) at exactly 27 us; each
  wakes. The same gap holds after a packet erased before its last bit, counted from the end of its
  36th chip slot (stream early_erasure, a strong and a weak packet). A preamble found in noise and
  erased frees the logic 17 cycles after its erasure's strobe.

## Parameters

| parameter | value | why |
|---|---|---|
| MARGIN | 6 counts | half the plan's 12-count shift a chip at -60 dBm; the front end now shifts a chip by about 42 counts at tt and 25 at fast_hot at -60 dBm (the noise bench's D, CI run of caeacc4, times the step bench's chain gain, 35.5 and 26.6 %/mV in design-aid runs, times 501 and 622 counts at rest; extracted core), so MARGIN is to be set against false starts on the model's noise (per) |
| TRACK_SH | 5 | idle mean time constant 32 cycles, slow against a 10-cycle chip |
| PRE_MIN | 12 counts | least D(p), 2 MARGIN, against noise starts |
| N_BITS | 16 | the node address |
| ERASE_DIV | 4 | section "Erasure" |
| RP_CYC | 4 cycles | the architecture's re-preset pulse |
| RELEARN_CYC | 13 cycles | section "Re-preset and relearning" |
| TAIL_MIN | 24 counts of D(p) | 2 PRE_MIN: section "Re-preset and relearning" |
| FC_CYC | 40 cycles | four chips: section "Floor and ceiling" |
| FC_LO_8, FC_HI_8 | 4, 16 (0.5, 2.0) | section "Floor and ceiling" |
| PRESET_CYC, READY_CYC | 40, 100 | the architecture's wake-up sequence |

## Bench

tests/rtl/run.sh runs two Icarus benches and prints failures, checked, reset_unknowns and
reset_decode_errors (signoff bench `logic`, rows logic_bench and logic_reset); it exits non-zero
only when a step fails or a figure is missing (`make rtl_test` adds --strict: also when a figure is
not zero).

- tests/rtl/tb_wur_logic.sv plays the streams of tests/cases/logic_streams.list (each listed under a
  one-line comment). A stream gives pd events, the ring's frequency (points, relative noise), ADDR
  (`addr H`), packets (`packet T0 R BITS [N [W [P]]]`: chips from T0, R the ring's factor on a '1'
  chip, N strobes expected, W = 1 when WAKE rises with the last strobe, P re-preset pulses on it),
  `chipcheck K` (CHIP checked on the packet's first K strobes only), `stuck T R` (the ring at R
  times its frequency from T until a PRESET pulse ends) and `preset T1 T2` (a pulse expected to
  start in that window). Checks: reset timing, pd-high outputs, no X, strobes (number, values,
  timing), WAKE sampled every cycle against its expected level, every PRESET pulse after READY 4
  cycles long and expected, every expected pulse present. Every check counts in `checked`; a miss
  prints a FAIL line naming the stream and the check.
- tests/rtl/tb_wur_logic_reset.sv: reset from all-X, then 4 + 4 chips decoded (10 strobes).
- tests/test_logic_rules.py (pytest, about 12 s): each rule is removed from a copy of the RTL by a
  patch, and the bench must fail that rule's streams (and pass them unpatched):

| rule | patch | streams that fail |
|---|---|---|
| bits by chip pair | tests/rtl/rules/bits_one_chip.patch | drift_pair |
| erasure | tests/rtl/rules/no_erasure.patch | flip_on, flip_weak, smoke8 |
| address once after the preamble, history cleared | tests/faults/address_sliding_window.patch (the logic's planted fault, signoff/wur.toml) | alias_c48d, alias_891a, alias_c000 |
| WAKE held until PD | tests/rtl/rules/wake_not_held.patch | b2b_ours_other |
| re-preset after a packet | tests/rtl/rules/no_represet_after_packet.patch | fall_tt, flip_on |
| floor/ceiling re-preset after four chips, not one | tests/rtl/rules/fc_one_chip.patch | floor_cold, ceiling_hot |
| floor/ceiling re-preset at all | tests/rtl/rules/no_floor_ceiling.patch | stuck_floor, stuck_ceiling |
| an erased strong packet's rest waited out | tests/rtl/rules/no_tail.patch | early_erasure |

Figures (Icarus 13, `tests/rtl/run.sh`): 0 failures of 4,801 checks, 0 reset unknowns, 0 decode
errors; the stream bench takes 20.1 s of CPU and the reset bench 0.3 s (20.5 s for run.sh). Yosys
(`make rtl_synth`, generic gates of `synth`): 3,843 cells, of which 1,100 flops, no latch (3,318
cells and 1,041 flops before the bits, address and re-preset).
