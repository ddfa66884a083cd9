napstak model: stack current and small-signal gain over the DAC code

* The bench puts the corner's models and cells after the title line.
.include $ROOT/napstak.spice
.include $ROOT/benches/board/input_match.spice
.include $ROOT/benches/board/output_network.spice
.include $ROOT/benches/board/sources.spice

.param fin=2.45e9
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* STACK AT A FIXED CODE
* vchoke carries the stack's own current at DC.
.include $ROOT/benches/board/fixed_code_copy.spice
vgen gen 0 dc 0 ac 1
rgen gen src 50
xmatch src rf_in_s input_match
vchoke vpa feed 0
xout rf_out_s feed load output_network
rload load 0 50
vfin fin_value 0 {fin}

* Every code with the half cell on, as the macro runs after calibration. The
* transducer gain is 4 |v(load)/v(gen)|^2 into the 50 ohm load.
.control
set num_threads=1
op
set core_level = "$&v(vcore)"
set f0 = "$&v(fin_value)"
alter vhalf = $core_level
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach index 5 4 3 2 1 0
    let weight = 2^$index
    let drive = (floor($code/weight) - 2*floor($code/(2*weight)))*$core_level
    alter vd$index = $&drive
  end
  op
  set stack_current = "$&i(vchoke)"
  ac lin 1 $f0 $f0
  let gain_value = real(db(2*v(load)/v(gen)))
  echo "bias_point $code $stack_current $&gain_value"
end
echo "bias_points_done = 1"
.endc
.end
