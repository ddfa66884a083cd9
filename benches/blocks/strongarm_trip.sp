strongarm trip point, decision time and kickback
xswap vcore 0 0 sense ref inp inn latch_swap
xdut vcore 0 clk inp inn comp strongarm
vcore vcore 0 {vcore}

* CLOCK
* 1 MHz, rising edges at 0.5 us + k us
vclk clk_drive 0 pulse(0 {vcore} 500n 200p 200p 499.8n 1u)
rclk clk_drive clk 50

* REFERENCE SIDE
xrref vcore ref 0 sky130_fd_pr__res_high_po_2p85 l=14  $ about 1.75 kohm
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, bottom plate on ground
cwref ref 0 20f  $ wire estimate
iref ref 0 200u

* SENSE SIDE
xrsense vcore sense 0 sky130_fd_pr__res_high_po_2p85 l=14  $ same as xrref
xcsense sense 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ same as xcref
cwsense sense 0 20f  $ wire estimate
xreplica sense 0 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64 m=6  $ the six M2r as drawn, the replica drain load, held off
isense sense 0 200u

* INPUT STAIRCASE
* One step of step_amps every cycle, 700 ns after each rising edge, with a 20 ns ramp to keep the solver
* away from a current discontinuity. The sweep starts 16 steps below balance. step_amps is set from the
* operating point so that one step is 1 mV on the resistor of this corner.
.param step_amps=0.57u
bstep sense 0 i = {step_amps}*(max(floor(time*1e6-1.2)+min((time*1e6-1.2-floor(time*1e6-1.2))*50,1),0)-16)

* LOAD
ccomp comp 0 10f  $ logic input and wire

.control
set num_threads=1

* STEP SIZE
op
let ohms = (v(vcore)-v(ref))/200u
let amps = 1m/ohms
alterparam step_amps = $&amps
reset

* SWEEP
tran 0.1n 33.5u 0 2n
linearize v(ref) v(sense) v(comp) v(clk) v(vcore)
let dt = 0.1n
let period = 1u
let cycles = 33
let half = v(vcore)[0]/2

* SAMPLES PER CYCLE
* Input difference just before each rising edge, comp late in the high phase and at the end of the low phase.
let diff = vector(cycles)
let decided = vector(cycles)
let held = vector(cycles)
let k = 0
while k lt cycles
  let edge = floor((500n+k*period)/dt+0.5)
  let diff[k] = v(ref)[edge-20]-v(sense)[edge-20]
  let decided[k] = v(comp)[edge+4000] gt half
  let held[k] = v(comp)[edge+9900] gt half
  let k = k+1
end

* TRIP
let flips = 0
let trip = -1
let k = 1
while k lt cycles
  if decided[k] ne decided[k-1]
    let flips = flips+1
    if trip lt 0
      let trip = k
    end
  end
  let k = k+1
end
let slips = 0
let k = 0
while k lt cycles
  if held[k] ne decided[k]
    let slips = slips+1
  end
  let k = k+1
end

if trip gt 0
  let trip_mv = 1000*(diff[trip]+diff[trip-1])/2
  echo "trip_mv = $&trip_mv"

* DECISION TIME AT THE TRIP CYCLE
  let edge = floor((500n+trip*period)/dt+0.5)
  let i = edge-10
  while v(clk)[i] lt half
    let i = i+1
  end
  let clk_at = (i-1+(half-v(clk)[i-1])/(v(clk)[i]-v(clk)[i-1]))*dt
  while v(comp)[i] lt half
    let i = i+1
  end
  let comp_at = (i-1+(half-v(comp)[i-1])/(v(comp)[i]-v(comp)[i-1]))*dt
  let decision_ns = (comp_at-clk_at)*1e9
  echo "decision_ns = $&decision_ns"

* KICKBACK
* Largest input excursion from its value before the edge, over the high phase (each input and their
* difference) and over the reset that follows.
  let first = edge-20
  let last = edge+4990
  let ref_kick = vecmax(abs(v(ref)[first,last]-v(ref)[first]))
  let sense_kick = vecmax(abs(v(sense)[first,last]-v(sense)[first]))
  let kick_mv = 1000*max(ref_kick, sense_kick)
  echo "kick_mv = $&kick_mv"
  let split = (v(ref)[first,last]-v(sense)[first,last])-(v(ref)[first]-v(sense)[first])
  let kick_diff_mv = 1000*vecmax(abs(split))
  echo "kick_diff_mv = $&kick_diff_mv"
  let ref_kick = vecmax(abs(v(ref)[last,edge+6800]-v(ref)[first]))
  let sense_kick = vecmax(abs(v(sense)[last,edge+6800]-v(sense)[first]))
  let kick_reset_mv = 1000*max(ref_kick, sense_kick)
  echo "kick_reset_mv = $&kick_reset_mv"
end

let step_mv = 1000*(diff[cycles-1]-diff[0])/(cycles-1)
echo "step_mv = $&step_mv"
echo "flips = $&flips"
echo "slips = $&slips"
.endc
.end
