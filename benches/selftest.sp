* selftest: the sequencer's verdicts on the core's bias, nominal and +/-35% at each stage
.include build/schematic/lna60_core.spice
.include ip/lna60_network.spice
.include sg13g2_stdcell.spice

.param period=100n tfirst=1u wake=0
.param tverdict=4.75u
.param tcase={4.8u+0.6u*wake}
.param tstop={tfirst+7*tcase}
.param inom1=0.268m inom2=0.291m inom3=0.223m
.csparam period={period} tfirst={tfirst} tcase={tcase} tverdict={tverdict}

* supply and reference
* The supply ramps up from zero, so the operating point is the trivial one with everything off.
* An operating point with the supply up and pd high failed to converge in one mismatch sample.
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.05
vground vss 0 0
iiref 0 iref 50u
riref iref 0 10meg
ciref iref 0 1p

* test clock
* The clock is a digital source straight into the sequencer, so its edges add no analog
* timepoints. Its analog edges through a bridge cost a third of the session's timepoints,
* and the sequencer, which is RTL here, is all that the clock drives.
vclkrate clkrate 0 1
aclk clkrate dclk clock
.model clock d_osc cntl_array=[0 1] freq_array=[{1/period} {1/period}] duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p

* solver breakpoints on the clock edges where the sequencer's outputs change
* The co-simulator cannot step back. A timestep rejected after it had taken such an edge sent
* ngspice behind it ("time reversal" at the end of each test at ss_cold), and a breakpoint on
* the edge ends an accepted step exactly there. test_en rises on the third rising edge after
* test_start, the selections change 16 to 40 cycles later and test_done rises at 43.
vedges edges 0 pwl(0 0 {16*period} 0 {20*period} 0 {24*period} 0 {28*period} 0 {32*period} 0 {36*period} 0 {40*period} 0 {43*period} 0 {tcase} 0) r=0 td={tfirst+325n}
redges edges 0 1meg

* tester pins
* The sequencer's own pins are loaded by an estimate of their input capacitance.
vrst rstsrc 0 pwl(0 0 200n 0 201n {vdd})
rrst rstsrc rst_n 1k
vpd pdsrc 0 pwl(0 0 10n {vdd} 300n {vdd} 301n 0)
rpd pdwake pd 1k
vstart startsrc 0 pulse(0 {vdd} {tfirst+60n} 1n 1n 300n {tcase})
rstart startsrc test_start 1k
* With wake=1, pd also rises after every verdict and falls again 300 ns before the next start,
* so each test begins from power-down (the wake check, run by hand at ss_cold).
vwake pdwake pdsrc pulse(0 {wake*vdd} {tfirst+tverdict+60n} 1n 1n {max(tcase-tverdict-0.3u, 100n)} {tcase})
xwrst rst_n vss cparasitic c=10f
xwpd pd vss cparasitic c=10f
xwstart test_start vss cparasitic c=10f

* sequencer
.model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=0.2n t_fall=0.2n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/lna60_seq.vvp"]
ain [rst_n pd test_start cmp] [drst_n dpd dstart dcmp] tobits
aseq [dclk drst_n dpd dstart dcmp] [dtest_en dsel_hi dtest_done dsel2 dsel1 dsel0 dpass2 dpass1 dpass0] seq
aout [dtest_en dsel_hi dsel2 dsel1 dsel0 dtest_done dpass2 dpass1 dpass0] [test_en_d sel_hi_d sel2_d sel1_d sel0_d test_done pass2 pass1 pass0] toanalog
xbtest test_en test_en_d vdd vss sg13g2_buf_1
xbhi sel_hi sel_hi_d vdd vss sg13g2_buf_1
xbsel0 sel0 sel0_d vdd vss sg13g2_buf_1
xbsel1 sel1 sel1_d vdd vss sg13g2_buf_1
xbsel2 sel2 sel2_d vdd vss sg13g2_buf_1

* core blocks, schematic with estimated wire loads
* The deck reaches the sense nodes and the leg outputs, so it holds the core's five
* instances itself. tests/test_copies.py fails when they differ from lna60_core.
xmain in fb x ref1 vss main_stage
xaux in y ref2 vss aux_stage
xsum xs y s o ref3 vss sum_stage
xbias vdd vss iref pd test_en ref1 ref2 ref3 tst1 tst2 tst3 icmp bias
xwindow vdd vss test_en sel0 sel1 sel2 sel_hi tst1 tst2 tst3 icmp cmp window_comparator

* lines, coils and matches
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network
rsource rfin 0 50
rload rfout 0 50

* fault currents at the leg outputs, one case in each test
* The sources follow test_en, so a sink never pulls an unbiased sense diode below ground. They
* sit above the test switch, which is a cascode in test mode, so a fault moves the leg's drain
* as a wrong leg would.
vcase1 case1 0 pwl(0 0 {tfirst+tcase-50n} 0 {tfirst+tcase-49n} 0.35 {tfirst+2*tcase-50n} 0.35 {tfirst+2*tcase-49n} -0.35 {tfirst+3*tcase-50n} -0.35 {tfirst+3*tcase-49n} 0)
vcase2 case2 0 pwl(0 0 {tfirst+3*tcase-50n} 0 {tfirst+3*tcase-49n} 0.35 {tfirst+4*tcase-50n} 0.35 {tfirst+4*tcase-49n} -0.35 {tfirst+5*tcase-50n} -0.35 {tfirst+5*tcase-49n} 0)
vcase3 case3 0 pwl(0 0 {tfirst+5*tcase-50n} 0 {tfirst+5*tcase-49n} 0.35 {tfirst+6*tcase-50n} 0.35 {tfirst+6*tcase-49n} -0.35)
bfault1 xbias.leg1 vss i={-inom1}*v(case1)*v(test_en)/{vdd}
bfault2 xbias.leg2 vss i={-inom2}*v(case2)*v(test_en)/{vdd}
bfault3 xbias.leg3 vss i={-inom3}*v(case3)*v(test_en)/{vdd}

* Solver tolerance for this deck only: the figures are comparator decisions and margins of
* tens of mV, and reltol=1e-3 cuts the CPU time of the session by about 40%.
.options reltol=1e-3

* A settled session takes 100 ns steps, two to a clock cycle at most.
.tran 100n {tstop}

.control
* XSPICE cuts trtol to 1 whenever a deck holds A devices. The default of 7 halves the
* session's timepoints and moved the margin by under 1 uV at tt.
set xtrtol=7
save v(vdd) v(test_en) v(xwindow.plus) v(xwindow.minus) v(pass0) v(pass1) v(pass2) v(test_done)
run
let input = v(xwindow.plus) - v(xwindow.minus)
let half = 0.5*vecmax(v(vdd))

* pass words of the seven cases
let expected = vector(7)
let expected[0] = 7
let expected[1] = 6
let expected[2] = 6
let expected[3] = 5
let expected[4] = 5
let expected[5] = 3
let expected[6] = 3

let correct = 0
let worst = 1
let j = 0
while j lt 7

  * verdict, read about 0.12 us after test_done rises
  let tread = tfirst + j*tcase + tverdict
  meas tran done find v(test_done) at=$&tread
  meas tran bit0 find v(pass0) at=$&tread
  meas tran bit1 find v(pass1) at=$&tread
  meas tran bit2 find v(pass2) at=$&tread
  let word = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
  if (done gt half) and (word eq expected[j])
    let correct = correct + 1
  end

  * comparator input 10 ns before each sampling edge
  * A selection is sampled 20 + 4 step cycles after test_en rises. The sign makes the margin
  * positive when the comparator sees the right side of the edge for the applied current.
  let tbegin = tfirst + j*tcase
  meas tran rise when v(test_en)=$&half rise=1 from=$&tbegin
  let faulted = floor((j+1)/2)
  let step = 0
  while step lt 6
    let scale = 1
    if faulted eq (floor(step/2) + 1)
      let scale = 1 + 0.35*(1 - 2*((j - 2*floor(j/2)) eq 0))
    end
    let edge = 0.8 + 0.4*(step - 2*floor(step/2))
    let sign = 2*(scale lt edge) - 1
    let tsample = rise + (20 + 4*step)*period - 10e-9
    meas tran diff find input at=$&tsample
    let margin = sign*diff
    if margin lt worst
      let worst = margin
    end
    let step = step + 1
  end
  let j = j + 1
end

let verdicts_correct = correct
let margin_mv = 1000*worst
print verdicts_correct
print margin_mv
quit
.endc
.end
