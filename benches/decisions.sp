* decisions: the drawn comparator's 42 decisions of a self-test, read from its trip points
.include ip/lna60_core.spice
.include ip/lna60_network.spice

* nominal leg currents, the unit of the fault cases
.param inom1=0.268m inom2=0.291m inom3=0.223m

* fault case and grid, as fractions of the nominal leg current
* A coarse segment holds -42% to 0 in 7% steps and +35% (mirrored for the high edge), so the
* three currents of the cases (-35%, 0, +35%) lie on it. The fine pass puts six points inside
* the step where cmp changes, which gives the trip point to within 0.5% (about 1 mV).
.param fault=0.35 coarse=8 fine=6
.param pitch={fault/(coarse-3)}
.csparam supply={vdd}
.csparam fault={fault}
.csparam coarse={coarse}
.csparam fine={fine}

* supply, reference and tester pins in test mode
vsupply vdd 0 {vdd}
vground vss 0 0
iiref 0 iref 50u
vtest test_en 0 {vdd}
vpd pd 0 0
rsource rfin 0 50
rload rfout 0 50

xcore vdd vss iref pd test_en sel0 sel1 sel2 sel_hi cmp in fb x y xs s o lna60_core
xnetwork vdd vss rfin rfout in fb x y xs s o lna60_network

* sweep index and segments
* Every dc analysis starts again from junction guesses, and the test-mode point with the HBTs
* unbiased converges only through gmin stepping (about 1 s of CPU). So one sweep of vindex
* runs through all six segments in the sequencer's order (stage 1 low edge, stage 1 high
* edge, stage 2 low edge, ...), and each point starts from the one before.
vindex index 0 0
vlength length 0 {coarse}
vpass pass 0 0
bsegment segment 0 v=(v(index)>v(length)-0.5)+(v(index)>2*v(length)-0.5)+(v(index)>3*v(length)-0.5)
+ +(v(index)>4*v(length)-0.5)+(v(index)>5*v(length)-0.5)
blocal local 0 v=v(index)-v(length)*v(segment)
bhigh high 0 v=(abs(v(segment)-1)<0.5)+(abs(v(segment)-3)<0.5)+(abs(v(segment)-5)<0.5)

* fine grid of each segment, set between the passes
vstart0 start0 0 0
vstart1 start1 0 0
vstart2 start2 0 0
vstart3 start3 0 0
vstart4 start4 0 0
vstart5 start5 0 0
vstep0 step0 0 0
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0
vstep4 step4 0 0
vstep5 step5 0 0
bstart start 0 v=(abs(v(segment))<0.5)*v(start0)+(abs(v(segment)-1)<0.5)*v(start1)+(abs(v(segment)-2)<0.5)*v(start2)
+ +(abs(v(segment)-3)<0.5)*v(start3)+(abs(v(segment)-4)<0.5)*v(start4)+(abs(v(segment)-5)<0.5)*v(start5)
bstep step 0 v=(abs(v(segment))<0.5)*v(step0)+(abs(v(segment)-1)<0.5)*v(step1)+(abs(v(segment)-2)<0.5)*v(step2)
+ +(abs(v(segment)-3)<0.5)*v(step3)+(abs(v(segment)-4)<0.5)*v(step4)+(abs(v(segment)-5)<0.5)*v(step5)

* fault fraction
* Braces sit in parentheses here, because a B source takes a parameter's expression as text.
bfrac frac 0 v=(1-v(pass))*(1-2*v(high))*((v(local)<({coarse-1.5}))*(({pitch})*v(local)-({fault+pitch}))+(v(local)>({coarse-1.5}))*({fault}))
+ +v(pass)*(v(start)+v(step)*v(local))

* selects, as the sequencer drives them
bsel0 sel0 0 v={vdd}*(v(segment)<1.5)
bsel1 sel1 0 v={vdd}*(v(segment)>1.5)*(v(segment)<3.5)
bsel2 sel2 0 v={vdd}*(v(segment)>3.5)
bselhi sel_hi 0 v={vdd}*v(high)

* fault currents into the sense diodes, on the core's labelled nets
bfault1 vss xcore.tst1 i={inom1}*v(frac)*(v(segment)<1.5)
bfault2 vss xcore.tst2 i={inom2}*v(frac)*(v(segment)>1.5)*(v(segment)<3.5)
bfault3 vss xcore.tst3 i={inom3}*v(frac)*(v(segment)>3.5)

* The first attempt at each sweep's start fails at the unbiased HBTs, so the operating point
* goes to gmin stepping without a second one. In one sample at ss_hot gmin and source stepping
* both failed on a singular matrix and the transient fallback ran past the time-out; 1 Gohm from
* every node to ground (1 nA at 1 V, against 45 uA in a sense string) lets it converge.
.options noopiter rshunt=1e9

.control
save v(cmp) v(frac) v(xcore.xwindow.plus) v(xcore.xwindow.minus)
let half = 0.5*supply

* coarse pass
let last = 6*coarse - 1
dc vindex 0 $&last 1
set coarseplot = $curplot
let grid = v(frac)
let input = v(xcore.xwindow.plus) - v(xcore.xwindow.minus)
let above = vector(6*coarse)
let k = 0
while k lt 6*coarse
  let above[k] = v(cmp)[k] gt half
  let k = k + 1
end

* first change of cmp in each segment
let flips = vector(6)
let change = vector(6)
let s = 0
while s lt 6
  let flips[s] = 0
  let change[s] = -1
  let j = 0
  while j lt coarse - 1
    let k = s*coarse + j
    if above[k] ne above[k+1]
      let flips[s] = flips[s] + 1
      if change[s] lt 0
        let change[s] = j
      end
    end
    let j = j + 1
  end
  let s = s + 1
end

* fine pass
* A segment with no change repeats its first coarse point.
let startfine = vector(6)
let stepfine = vector(6)
let s = 0
while s lt 6
  let k = s*coarse
  let startfine[s] = grid[k]
  let stepfine[s] = 0
  if change[s] ge 0
    let k = k + change[s]
    let stepfine[s] = (grid[k+1] - grid[k])/(fine + 1)
    let startfine[s] = grid[k] + stepfine[s]
  end
  let s = s + 1
end
* alter takes scalars only, and $&startfine[0] would leave the source unchanged without an error.
let value = startfine[0]
alter vstart0 dc = $&value
let value = startfine[1]
alter vstart1 dc = $&value
let value = startfine[2]
alter vstart2 dc = $&value
let value = startfine[3]
alter vstart3 dc = $&value
let value = startfine[4]
alter vstart4 dc = $&value
let value = startfine[5]
alter vstart5 dc = $&value
let value = stepfine[0]
alter vstep0 dc = $&value
let value = stepfine[1]
alter vstep1 dc = $&value
let value = stepfine[2]
alter vstep2 dc = $&value
let value = stepfine[3]
alter vstep3 dc = $&value
let value = stepfine[4]
alter vstep4 dc = $&value
let value = stepfine[5]
alter vstep5 dc = $&value
alter vlength dc = $&fine
alter vpass dc = 1
let last = 6*fine - 1
dc vindex 0 $&last 1
let fineinput = v(xcore.xwindow.plus) - v(xcore.xwindow.minus)
let finecmp = v(cmp)
set fineplot = $curplot
setplot $coarseplot

* trip points
* The trip is the middle of the fine step where cmp changes, with the comparator input
* averaged there. A segment with no change gets the end of its sweep on the side that cmp
* points to, so its margins are bounds.
let trip = vector(6)
let tripinput = vector(6)
let s = 0
while s lt 6
  let base = s*coarse
  if change[s] lt 0
    let lowest = base
    let highest = base
    let j = 1
    while j lt coarse
      if grid[base + j] lt grid[lowest]
        let lowest = base + j
      end
      if grid[base + j] gt grid[highest]
        let highest = base + j
      end
      let j = j + 1
    end
    let boundary = lowest
    if above[base]
      let boundary = highest
    end
    let trip[s] = grid[boundary]
    let tripinput[s] = input[boundary]
  else
    let k = base + change[s]
    let step = stepfine[s]
    let trip[s] = 0.5*(grid[k] + grid[k+1])
    let tripinput[s] = 0.5*(input[k] + input[k+1])
    let before = above[k]
    let previous = input[k]
    let found = 0
    let m = 0
    while m le fine
      if m lt fine
        let now = {$fineplot}.finecmp[s*fine + m] gt half
        let present = {$fineplot}.fineinput[s*fine + m]
      else
        let now = above[k+1]
        let present = input[k+1]
      end
      if (found eq 0) and (now ne before)
        let trip[s] = grid[k] + step*(m + 0.5)
        let tripinput[s] = 0.5*(previous + present)
        let found = 1
      end
      let before = now
      let previous = present
      let m = m + 1
    end
  end
  let s = s + 1
end

* decisions and margins
* Case 0 is nominal, and cases 2n-1 and 2n put stage n at +35% and -35%. A case that faults
* another stage leaves this one at zero fault current. cmp must be high where the case's
* current lies under the edge (0.8 or 1.2 of nominal) and low above it. A margin is the
* distance of the case's current from the nearest change of cmp, in percent of the stage's
* nominal leg current and as the change of the comparator input in mV, negative when wrong.
let correct = 0
let worst = 100
let worstmv = 1000
let s = 0
while s lt 6
  let stage = floor(s/2) + 1
  let edge = 0.8 + 0.4*(s - 2*floor(s/2))
  let base = s*coarse
  let c = 0
  while c lt 7
    let current = 0
    if floor((c + 1)/2) eq stage
      let current = fault*(1 - 2*((c - 2*floor(c/2)) eq 0))
    end
    let k = -1
    let j = 0
    while j lt coarse
      if abs(grid[base + j] - current) lt 1e-6
        let k = base + j
      end
      let j = j + 1
    end
    let expected = (1 + current) lt edge
    let sign = 2*(above[k] eq expected) - 1
    let correct = correct + (sign gt 0)
    let distance = abs(current - trip[s])
    let distancemv = abs(input[k] - tripinput[s])
    if flips[s] gt 1
      let i = 0
      while i lt coarse - 1
        let n = base + i
        if (above[n] ne above[n+1]) and (i ne change[s])
          let other = abs(current - 0.5*(grid[n] + grid[n+1]))
          if other lt distance
            let distance = other
            let distancemv = abs(input[k] - 0.5*(input[n] + input[n+1]))
          end
        end
        let i = i + 1
      end
    end
    if 100*sign*distance lt worst
      let worst = 100*sign*distance
    end
    if 1000*sign*distancemv lt worstmv
      let worstmv = 1000*sign*distancemv
    end
    let c = c + 1
  end
  let s = s + 1
end

let decisions_correct = correct
let margin_pct = worst
let margin_mv = worstmv
let trip1_low_pct = 100*trip[0]
let trip1_high_pct = 100*trip[1]
let trip2_low_pct = 100*trip[2]
let trip2_high_pct = 100*trip[3]
let trip3_low_pct = 100*trip[4]
let trip3_high_pct = 100*trip[5]
print decisions_correct margin_pct margin_mv
print trip1_low_pct trip1_high_pct trip2_low_pct trip2_high_pct trip3_low_pct trip3_high_pct
.endc

.end
