replica sense and reference resistor matching

* The replica's fets are held off, and both resistors carry 200 uA from the
* bench, so the two drops differ only by the resistors.
vcore vcore 0 {vcore}
vpa vpa 0 {vdd}
xrep vcore vpa 0 0 0 0 0 0 0 0 iref sense ref 0 replica
isense sense 0 200u
iiref iref 0 200u

.control
set num_threads=1
op
let sense_drop = v(vcore) - v(sense)
let ref_drop = v(vcore) - v(ref)
let pair_error_pct = 100*(sense_drop - ref_drop)/sense_drop
let sense_drop_mv = 1000*sense_drop
echo "sense_drop_mv = $&sense_drop_mv"
echo "pair_error_pct = $&pair_error_pct"
.endc
.end
