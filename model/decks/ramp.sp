napstak model: drive ramp, code step and supply step

* The bench puts the corner's models and cells after the title line.
.include $ROOT/napstak.spice
.include $ROOT/benches/board/input_match.spice
.include $ROOT/benches/board/output_network.spice
.include $ROOT/benches/board/sources.spice

* DRIVE
* Available power rises 20 dB in 400 ns, from -14 dBm to 8 dBm at 440 ns,
* falls back to 6 dBm by 450 ns and holds there. The first 10 ns bring the
* envelope up as a generator would.
.param fin=2.45e9 p_start=-14 p_peak=8 p_hold=6 rate=0.05
.param t_peak=440n t_hold=450n t_supply=650n dvpa=-0.3
.func drive_dbm(t) {t < t_peak ? p_start + rate*t*1e9 : (t < t_hold ? p_peak - (p_peak - p_hold)*(t - t_peak)/(t_hold - t_peak) : p_hold)}
bgen gen 0 v = min(time/10n, 1)*sqrt(0.4*pwr(10, drive_dbm(time)/10))*sin(2*pi*fin*time)
rgen gen src 50
xmatch src rf_in_s input_match

* SUPPLIES
* The pad supply steps by dvpa at 650 ns, after the code step.
vvpa vpa 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply + 2n} {vdd + dvpa})
vvcore vcore 0 {vcore}

* STACK AT A FIXED CODE
.include $ROOT/benches/board/fixed_code_copy.spice
xout rf_out_s vpa load output_network
rload load 0 50

* The stack runs at the reset code 32 with the half cell on, steps to code 24
* from 550 to 650 ns and returns, all at 6 dBm.
.control
set num_threads=1
op
set high = "$&v(vcore)"
alter vhalf = $high
alter @vd5[pwl] = [ 0 $high 550n $high 552n 0 650n 0 652n $high ]
alter @vd4[pwl] = [ 0 0 550n 0 552n $high 650n $high 652n 0 ]
alter @vd3[pwl] = [ 0 0 550n 0 552n $high 650n $high 652n 0 ]
save v(gen) v(load)
* Steps of at most 8 ps, 51 a period, keep the model within 0.02 dB of the
* macro at tt as 4 ps steps do (error_db 0.016 and 0.002 dB, model bench on
* the release 0.6 sources) for 70 % of the CPU.
tran 4p 800n 0 8p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(gen) v(load)
let points = length(time)
echo "ramp_points = $&points"
.endc
.end
