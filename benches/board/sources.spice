* BENCH SOURCES

* RF generator, 50 ohm, sine from the start time on
* The envelope rises over 10 ns, as a generator's would, because a step start
* adds a turn-on overshoot to the stress peaks that steady operation lacks.
* A deck may stop the drive at stop and key it again at restart, each over 10 ns.
.subckt rf_source out vss amplitude=1.262 fin=2.45e9 start=0 stop=1 restart=1
bgen gen vss v = {amplitude}*(min(max((time - {start})/10n, 0), 1) - min(max((time - {stop})/10n, 0), 1)
+ + min(max((time - {restart})/10n, 0), 1))*sin(2*pi*{fin}*(time - {start}))
rgen gen out 50
.ends rf_source
.param rf_stop=1 rf_restart=1

* Clock and reset through 50 ohm with 200 ps edges
* 4 MHz, rising at 0.5 us. rst_n starts high and falls at 50 ns, because the
* co-simulated logic acts on a reset edge and sees none at time zero. It is
* released mid-way through the high phase that starts at 0.5 us + 8 periods,
* away from any clock edge. A design run may set another clock_period.
.param clock_period=250n
.param reset_rise={0.5u + 8.25*clock_period}
* en is high except in up to two standbys, from en_fall to en_rise and from
* en_fall2 to en_rise2, each edge 200 ps long. A deck that starts in standby
* sets en_start=0, so the operating point at time zero is the standby one.
.param en_start=1 en_fall=1 en_rise=2 en_fall2=3 en_rise2=4
.subckt control clk rst_n en
vclk clk_gen 0 pulse(0 {vcore} 0.5u 200p 200p {clock_period/2-200p} {clock_period})
rclk clk_gen clk 50
vrst rst_gen 0 pwl(0 {vcore} 50n {vcore} 50.2n 0 {reset_rise} 0 {reset_rise+200p} {vcore})
rrst rst_gen rst_n 50
ven en_gen 0 pwl(0 {en_start*vcore} {en_fall} {en_start*vcore} {en_fall+200p} 0 {en_rise} 0 {en_rise+200p} {vcore}
+ {en_fall2} {vcore} {en_fall2+200p} 0 {en_rise2} 0 {en_rise2+200p} {vcore})
ren en_gen en 50
.ends control

* Reference and bias currents sunk from the macro, 100 Mohm in parallel
* A radio's reference block switches both with en, so they follow the en pin.
.subckt bias_currents iref ibias en
biref iref 0 i = 200u*min(max(v(en)/{vcore}, 0), 1)
riref iref 0 100meg
bibias ibias 0 i = 10u*min(max(v(en)/{vcore}, 0), 1)
ribias ibias 0 100meg
.ends bias_currents
