# Design failures

Each entry gives what failed, its cause and the fix.

## Bias diodes without headroom

The first bias definition used a pfet_01v8 W=2 L=2 diode for PBIAS and an nfet_01v8 W=1 L=2 diode for
NBIAS. At the reference current the PMOS diode needed a gate-source voltage of 1.57 V (ss, 1.62 V) to
1.81 V (ff), so PBIAS sat 0.07 V to 0.29 V above VSS, the NMOS that fed it fell into triode at ss, and
the copy delivered only 0.79 of the reference current there. The cause was a weak long-channel PMOS at
a W/L of 1. The bias units became pfet_01v8_lvt W=8 L=1 and nfet_01v8 W=4 L=1.

## Trim switches leaking at ff

Standard-threshold pfet_01v8 switches of W=250 um leaked enough at ff and 105 C to move the step from
code 15 to 16 by -52% of a step. The switches became pfet_01v8_hvt of W=200 um, which keep about 19 ohm
on and little leakage.

## Trim resistance read from the supply current

R taken from the supply current counted the leakage of the gate inverters at ff (about 0.8%). R is read
from the current into VREF, and the inverters use L=0.5 um.

## Pump switches cut off at ss

Standard-threshold nfet_01v8 steering switches stopped conducting at VCTRL = 0.7 V at ss and -40 C. They
became nfet_01v8_lvt.

## Pump sink drifting with VCTRL

A plain nfet sink changed its current by about 6% over VCTRL from 0.15 to 0.7 V. The sink became a
self-cascoded pair whose bottom devices sit at equal drain voltages. A first cascode of W=16 L=1 then
lost 12% of a down step at VCTRL = 0.15 V through its channel capacitance in triode; W=8 L=1 over
W=64 L=8 bottom devices fixed it.

## Pump buffer offset at the bottom of its range

With the input pair's well on the tail, the buffer's offset reached 125 mV at VCTRL = 0.15 V at ff.
The wells went to VDD, whose body effect lifts the tail, and the offset fell to 7 mV. At L=1 the gain
was 28 dB and moved the up and down steps apart by up to 5%. L=2 in the pair and L=4 in the load gave
37 dB, and a 0.97 pF compensation capacitor kept the phase margin above 72 degrees.

## Comparator offset

A 4 um2 lvt pair with a strong tail gave 7.7 mV of offset sigma, from the lvt threshold mismatch of
10.89 mV um and the latch. A 36 um2 pair, a weak tail of W=0.5 um and wider latch devices gave 2.13 mV.
The tail was later widened to W=2 um for speed (see the slow die below), and the pair was shrunk again
for the ramp node's sake (next entry).

## Ramp-node parasitic of 3% of C

The comparator's input devices sit in depletion while the ramp falls, whatever the tail does (clamping
the tail to VSS changed nothing), so the 36 um2 pair added 3.2% (tt) to 3.3% (ff) of C to the ramp
node against a budget of 1%, and the ramp interval at balance sat 4% above R·C. Each input became two
W=1.5 L=1 halves in a common-centroid quad, 3 um2 in all, which added 0.27% of C with an offset sigma
of 6.7 mV at tt. That pair turned out too slow on the drawn core (next entry) and now has L=0.5. The
ramp switches and the mirror output still add 0.3% to 0.6% of C, and the drawn wiring about 1% more
(see the layout entries).

## Slow die at its extreme, on the drawn core

With the 3 um2 pair and the drawn wiring on its latch (10 to 15 fF on each of RAMPMID, REFMID, RAMPOUT
and REFOUT), the comparator took 9.8 ns to decide 7 mV at 1.62 V and -40 C, longer than the compare
period. The trimmed slow die walked 0.35% either side of its balance without a decision, and LOCK
stayed low. A lone comparator with those wiring loads took 12 ns for 0.3 mV. At L=0.5, which doubles
the pair's current and halves its area, the same test takes 6.8 ns.

## Reference sample not settling at ss

With nfet_01v8 sample switches, VREFS sat 100 mV above VREF at ss and -40 C, and its charge raised the
ramp current by 7% at the start of every ramp. The switch, at 0.71 V with a 1.62 V gate, was nearly off.
The ramp's switches became nfet_01v8_lvt of W=2 um.

## Precharge short at ss

A reset pfet of W=4 um left the ramp 1.6 mV short of VDD after 20 ns at ss. W=5 um leaves 0.21 mV.

## VCO curve flat at the top

With pfet_01v8 diodes in the summing mirrors (about 1.36 V of gate drive at 18 uA) the transconductor
fell into triode, and the ring stopped between 113 and 119 MHz at tt. lvt diodes and mirrors and a wider
transconductor restored the range to 174 MHz.

## Ring too fast and floor spread too wide

The first ring gave a 120 MHz floor at tt, from too much starving current. Each stage then starved at a
quarter of the summed current, and now at the same share on both sides, 1.1/4.85, since the devices on
nb became nfet_01v8_lvt at L=1.2 (Ring noise from flicker on nb, below). The floor then spread from 42
(ss) to 83 MHz (ff); a floor current of 0.9 of I_B and a 14 um degeneration resistor brought it to 34 to
56 MHz.

## Whole loop slowed by its clock load

Twenty-two transistor-level flip-flops as the load on CLK took 87% of the CPU time of a whole-loop run
(178 s against 23 s for 1 us). The whole-loop benches load CLK with the Liberty pin capacitance of those
clock pins, and the vco bench keeps the flip-flops.

## VCO curve read during bias settling

The preset for the whole loop read the ring's frequency in the first 80 ns after enable, while the bias
lines were still settling, and found twice the true frequency. The curve is read after 400 ns.

## Typical code off centre

At code 19 the loop locked at 96.94 MHz at tt, because the ramp interval at balance is 3% longer than
the kit's R·C. The trim array was scaled (unit 5.9 um, base pieces 47.82 um) so that the typical code
18 lands near 100 MHz, with the slow and fast corners near codes 28 and 3.

## Pump sink slow after a cold start

In whole-loop runs that start with every node at 0 V, the pump did not move VCTRL for the first 2 us
(about ten intervals at ss). The gate of the sink's bottom devices (W=64 um, L=8 um, about 5 pF) charges
from the 1 uA replica current and settles 2.5 us after enable. From enable in use this is a small share
of the lock time, so the circuit was kept. The loop, trim and model benches start their whole-loop runs
from an operating point with EN high, so that the sink starts settled, and the model's pump steps are
read after 3 us.

## Preset off by 0.8%

Linear interpolation over three points of the VCO curve put the preset 0.8% from the target at ss, which
cost 17 intervals. The preset now takes a fourth point at the first estimate and interpolates again.

## Slow die at its extreme does not raise LOCK

The slow die trimmed to code 28 and run at 1.62 V and -40 C settled near 102.3 MHz, but the frequency
turned only after about eight equal decisions, a limit cycle of 0.33% peak to peak, so LOCK stayed low.
With its tail device at W=0.5 um the comparator needed 9.2 ns to resolve 1 mV there and did not resolve
0.1 mV within the 9.8 ns compare period, so the output latch kept the previous decision. The tail became
W=2 um, which resolves 0.1 mV in 6.4 ns at that corner, and the die locks.

## Slow die off target on the extracted core

With the core's wiring in the loop, the trim bench put tt, ss and ff at codes 17.61, 27.70 and 2.58,
and the slow die ran at 101.23 MHz after trim, outside the ±1% row. The base pieces grew from 47.82 um
to 48.38 um, which moves every corner by 0.39 code, and the three corners then sit within 0.16 code of
a whole code.

## MIM top plate counted twice in extraction

Magic extracts the metal4 over a cap_mim_m3_1 bottom plate as a wiring capacitor in parallel with the
device, although the MIM top plate beneath shields it in silicon and the kit's model already holds the
plate's capacitance. With the generator's full top-plate contact this added 46 fF to each 22.14 um
ramp unit (4.6% of C on VRAMP and VREFS) and 984 fF to the pump capacitor. The active units are drawn
with a narrow contact (5% of the plate for the ramp, 10% for the pump), which leaves about 4 fF a ramp
unit. The dummies keep the full contact, which ties their top plates to VSS.

## Ramp and reference tracks coupled

The first ramp array ran VRAMP and VREFS on metal4 tracks 0.6 um apart for 85 um, which coupled them
by 7.7 fF. A 2 x 2 common-centroid quad with the tracks 5.5 um apart and one crossing brought it to
1.46 fF. The crossing's metal3 jumper must stay 1.34 um from every MIM top plate (capm.11), which set
the distance between the capacitor rows.

## Abutted devices of unequal height

Kit devices of different widths placed with their guard rings shared put the tap contacts of the
shared side on two pitches and broke the licon spacing rule. The devices are now 0.6 um apart with
their n-wells merged across the gap. The kit's via1 procedure also widens metal1 sideways, which broke
metal1 spacing on the 0.44 um pitch of the smallest pump switches, so those vias are drawn with the
metal along the column.

## Cell outline four times too large

The first reference layout set its FIXED_BBOX property from the box in internal units (5 nm), but
Magic reads that property in lambda (10 nm), so sign-off reported four times the cell's area. The
script now gives the outline in lambda, and each cell's area in the sign-off report is checked against
its drawn size.

## Interval at balance off the loop by up to 0.8%

Taken from the held voltages of one ramp, extended along its slope, the interval at balance put the
loop 0.80% (tt) and 0.70% (ss) faster than it locked, because the comparator's own offset and kickback
are not in that reading and the ramp is not straight over the extension. A comparator bisection with the
loop's phases came within 0.1% at tt and ss but stayed 0.6% off at ff, even with VCTRL at its lock level
and the ring running beside it, because the ring disturbs the decision in step with the phases only when
it clocks the logic. The model now takes the interval from a run of the whole loop with VCTRL swept
through a resistor in place of the pump, which came within 0.04% of the loop's locked ramp at tt and ff.

## Ring far faster than the logic was timed for

With code 31 and VCTRL at VDD the ring runs at 320.6 MHz at ff and 105 C and 339.3 MHz at ff and -40 C,
against the plan's ceiling of 200 MHz. The logic must keep counting at any frequency the ring can reach,
or a runaway VCTRL could leave the loop stuck at the top, so the flow times the logic at 2.9 ns.

## Stock synthesis too slow at ss

The stock mapping sees only the typical Liberty view, and chose ripple half-adders and flip-flops with a
set input, whose clock-to-output delay is 1.2 ns to 1.7 ns at ss, 1.60 V and -40 C, which missed a 3 ns
clock by 2.13 ns. The flow turns off the adder map and keeps set flip-flops and cells with three or four
p-channel devices in series out of the mapping.

## Lock detector decoded from the counter in the same cycle

The lock detector's enable came from the period counter through the decode of the pump period in the
same cycle, and at ss the path from the period register through that decode into the enable
multiplexers missed the 2.9 ns clock by 2.7 ps. The decision flag is now a flip-flop loaded in the
compare period, which also made the record of a first compare redundant, and the previous decision is
kept one-hot so that DEC selects whether a decision alternates without an exclusive-or. Slow-corner
slack became +0.264 ns, and a Yosys proof with no cycle bound shows the outputs equal to the old RTL's.


## Pump slices' gates slow to follow PBIAS at ss

The gated copy of PBIAS for the pump's up and replica slices 2 to 4 first passed a transmission gate
with a standard-threshold nfet. At ss the gated line was still 18 mV above PBIAS 1 us after RANGE fell,
because both devices of the gate sat in weak inversion with body effect. The nfet became
nfet_01v8_lvt, which brings the line within 0.01 mV in 200 ns.

## Pump slices on a bin edge and off the grid

Slices of W=1.00 sat on a model bin edge, where the two bins differ by 1% at ss, so the slices became
W=1.05. A length of 7.875 um put the drain columns half a grid step off: one via snapped, Magic wrote
no cut for it, and the replica's second slice had an open drain in LVS. The length became 7.88 um. The
first slice row, drawn at a pitch of 9.31 um, broke the contact spacing on the top ring, and the pitch
became 9.43 um.

## Pump steps read before the sink settled

The pump's step runs started their pulses 3 us after enable, where the sink's gate at ss was still 7.6%
low with the sliced up source and replica, which give about 7% less current there. The pulses now start
at 5 us, and in the 25 MHz range RANGE rises at 3 us from a settled gate and the pulses start at 10 us.

## Logic too slow at ss with the range restart

The first logic with the 25 MHz range counted up and restarted every register on a change of RANGE, and
missed the 2.9 ns clock at ss by 0.43 ns inside and 1.18 ns at UP and DN, whose half pulse comes from
the falling edge. The counter now counts down the periods left, one period ahead of the phase outputs,
so only the reload depends on RANGE, and the lock detector is cleared from a registered reload flag.
UP and DN are timed over one period from the edge that launches them.

## A pump pulse left over after a restart

The first self-checking bench missed a pump pulse from an old decision after a restart, because DEC's
level at those restarts was random in the model. The bench now restarts at the pump edge with DEC at
both levels.

## Two d_cosim models in one run

A sequencer for the benches, compiled on its own beside the logic's d_cosim model, made ngspice crash
with a segmentation fault at the first step of every run, whether it ran in Verilator or in Icarus;
each ran alone. The sequencer is now compiled into one d_cosim model with the logic, for the sequenced
runs only.

## Loop runs that never stopped

The first sequenced loop runs ran to their bound: ngspice's stop condition reads only saved vectors,
and the deck's save list left out the sequencer's done. Once saved, done stopped the run a few tens of
picoseconds before RSTB's edge that closes the last interval crossed 0.9 V, so the run had 15 whole
intervals in lock for 16. Done now rises over 1 ns.

## Two threads a run

ngspice runs two threads by default, and the decks written by the command benches and the plain decks
did not set one, so each run took two cores. Every deck now sets one thread.

## Ringing counted as clock edges

The production trim procedure counted every rising crossing of 0.9 V as an edge, so a 100 MHz record
with ringing of ±0.5 V about 0.9 V after each falling edge read as a far faster clock and chose code 0
with exit status 0. An edge now counts only after the clock has swung from below a tenth of its swing
to above nine tenths, and a record whose periods depart from their median by more than 5% is refused.

## Sliced ring stages do not scale by four

Three of four parallel slices of every stage, switched off by gated copies of the bias lines, left
4·f25 2% to 15% off f100 across tt, ss and ff: the dead slices' inner nodes float on the stage outputs,
their lvt starve pfets leak about 30 nA each at 105 C, and the transmission gate of the gated copy is
nearly off at ss, so the copy lags pb. The ring now runs alike in both ranges, and its clock is divided
by four in the 25 MHz range.

## Ring noise from flicker on nb

Estimated from .noise, the ring's relative frequency noise over an interval was 0.109% at tt, mostly
flicker of the L=0.5 nfet_01v8 diode and copy on nb, and it spread the model's records in lock to 0.55%
to 0.61%. Longer nfet_01v8 devices alone got no lower than 0.051% and made the ring 8% to 15% faster,
because the longer starve channels share their charge onto the stages' inner nodes. The devices on nb
became nfet_01v8_lvt at L=1.2 (about a sixth of the flicker of nfet_01v8 at the same size), with the
diode 10% wider for the same curve, and the transconductor and its summing mirror were lengthened at the
same W/L, which gave 0.039% (tt), 0.034% (ss) and 0.038% (ff). A summing mirror of W=4 at L=1 first
starved the transconductor at ss, flattening the curve above 0.7 V, and it kept its W/L of 8.


## A divider of kit cells slowed every whole-loop run

The divide-by-four of the 25 MHz range was first six kit cells (two dfrbp, a dfrtn, two mux2 and an
and2, 122 transistors). The whole-loop benches simulate every device on the ring's clock path, and these
made a run 1.77 times slower per simulated microsecond, which put CI past its CPU budget. The divider is
now a cell of its own, lintock_divider, 66 transistors of static latches.

## A dynamic divider lost its state

A first lintock_divider of single-phase (TSPC) flip-flops, 49 transistors, divided correctly at tt and
at 350 MHz at ff and -40 C, but at ff and 105 C on a 40 MHz clock its floating nodes leaked and took
coupling from the next stage's clock within one period, and the output ran at a third of a clock period.
The latches became static, with keepers.

## Weak keepers lost to a series pull-up

Static latches with always-on weak keepers (W=0.42, L=1, then L=2) held the master latch at about 0.7 V
at ss and -40 C: the input reached the latch through a NOR's two series pfets and a transmission gate,
no stronger than the keeper. Each keeper is now a clocked inverter that is off while its latch is open.
