* BENCH SOURCES

* RF generator, 50 ohm, sine from the start time on
* The envelope rises over 10 ns, as a generator's would, because a step start
* adds a turn-on overshoot to the stress peaks that steady operation lacks.
.subckt rf_source out vss amplitude=1.262 fin=2.45e9 start=0
bgen gen vss v = {amplitude}*min(max((time - {start})/10n, 0), 1)*sin(2*pi*{fin}*(time - {start}))
rgen gen out 50
.ends rf_source

* Clock and reset through 50 ohm with 200 ps edges
* 4 MHz, rising at 0.5 us. rst_n starts high and falls at 50 ns, because the
* co-simulated logic acts on a reset edge and sees none at time zero. It is
* released mid-way through the high phase that starts at 0.5 us + 8 periods,
* away from any clock edge. A design run may set another clock_period.
.param clock_period=250n
.param reset_rise={0.5u + 8.25*clock_period}
.subckt control clk rst_n
vclk clk_gen 0 pulse(0 {vcore} 0.5u 200p 200p {clock_period/2-200p} {clock_period})
rclk clk_gen clk 50
vrst rst_gen 0 pwl(0 {vcore} 50n {vcore} 50.2n 0 {reset_rise} 0 {reset_rise+200p} {vcore})
rrst rst_gen rst_n 50
.ends control

* Reference and bias currents sunk from the macro, 100 Mohm in parallel
.subckt bias_currents iref ibias
iiref iref 0 200u
riref iref 0 100meg
iibias ibias 0 10u
ribias ibias 0 100meg
.ends bias_currents
