napstak replica current at the calibrated code and one above

* The macro calibrates in a transient. A copy of its analog blocks, with its
* own bench currents and no clock, is then held at the final code and at one
* above, with the half cell off as during the search, and the drops on Rs and
* Rr that the latch compares are read at each.
.param fin=2.45e9 rf_amplitude=0 rf_start=1
.include $ROOT/benches/board/testbed.spice
vvpa vpa 0 {vdd}
vvcore vcore 0 {vcore}

* ANALOG COPY AT A FIXED CODE
.include $ROOT/benches/board/fixed_code_copy.spice
rsource_s rf_src_s 0 50
xmatch_s rf_src_s rf_in_s input_match
vchoke_s vpa choke_s 0
xout_s rf_out_s choke_s load_s output_network
rload_s load_s 0 50

.control
set num_threads=1
save v(vcore) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcopy.sense) v(xcopy.ref) i(vchoke_s)
tran 5n 10u

* FINAL CODE
meas tran core_v find v(vcore) at=10u
meas tran done_v find v(done) at=10u
if done_v lt core_v/2
  echo "calibration did not finish"
  quit
end
let code = 0
let weight = 32
foreach index 5 4 3 2 1 0
  meas tran level find v(code$index) at=10u
  let code = code + weight*(level gt core_v/2)
  let weight = weight/2
end
set final_code = "$&code"
let vcore_v = core_v
set core_level = "$&vcore_v"

* COPY AT THE FINAL CODE, THEN ONE ABOVE
foreach step 0 1
  let target = $final_code + $step
  let weight = 32
  foreach index 5 4 3 2 1 0
    let bit = floor(target/weight) - 2*floor(target/(2*weight))
    let drive = bit*$core_level
    alter vd$index = $&drive
    let weight = weight/2
  end
  tran 5n 3u
  meas tran sense_v avg v(xcopy.sense) from=2.5u to=3u
  meas tran ref_v avg v(xcopy.ref) from=2.5u to=3u
  meas tran stack_a avg i(vchoke_s) from=2.5u to=3u
  let drop_ratio = ($core_level - sense_v)/($core_level - ref_v)
  let split_mv = 1000*(sense_v - ref_v)
  let stack_ma = 1000*stack_a
  echo "drop_ratio_plus{$step} = $&drop_ratio"
  echo "sense_minus_ref_mv_plus{$step} = $&split_mv"
  echo "stack_ma_plus{$step} = $&stack_ma"
end
echo "code = $final_code"
.endc
.end
