hestoa dco_pair: both dcos and the shared bias from a common enable

.include pair.inc

.param vddd=1.8

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p 75n 0 40p

.control
set numdgt=12

* default codes
run
let mid = v(vdda)[0]/2
meas tran ens when v(xcore.ens)=mid rise=1
meas tran enf when v(xcore.enf)=mid rise=1
meas tran s1 when v(xcore.oscs)=mid rise=1
meas tran s2 when v(xcore.oscs)=mid rise=2
meas tran s5 when v(xcore.oscs)=mid rise=5
meas tran h2 when v(xcore.oscs)=mid fall=2
meas tran f1 when v(xcore.oscf)=mid rise=1
meas tran f5 when v(xcore.oscf)=mid rise=5
let ts_ns = (s5 - s1)/4*1e9
let tf_ns = (f5 - f1)/4*1e9
let th_ns = (h2 - s2)*1e9
let tau_ps = (ts_ns - tf_ns)*1e3
let mismatch_ps = ((f1 - enf) - (s1 - ens))*1e12
print ts_ns tf_ns th_ns tau_ps mismatch_ps

* highest tau, slow ring loaded and fast ring bare
alterparam ctl_s=15
alterparam ctl_f=0
reset
run
let mid = v(vdda)[0]/2
meas tran hs1 when v(xcore.oscs)=mid rise=1
meas tran hs5 when v(xcore.oscs)=mid rise=5
meas tran hf1 when v(xcore.oscf)=mid rise=1
meas tran hf5 when v(xcore.oscf)=mid rise=5
let tau_high_ps = ((hs5 - hs1) - (hf5 - hf1))/4*1e12
let ts_high_ns = (hs5 - hs1)/4*1e9
let tf_high_ns = (hf5 - hf1)/4*1e9
print tau_high_ps ts_high_ns tf_high_ns
set tau_high = "$&tau_high_ps"

* lowest tau
alterparam ctl_s=0
alterparam ctl_f=15
reset
run
let mid = v(vdda)[0]/2
meas tran ls1 when v(xcore.oscs)=mid rise=1
meas tran ls5 when v(xcore.oscs)=mid rise=5
meas tran lf1 when v(xcore.oscf)=mid rise=1
meas tran lf5 when v(xcore.oscf)=mid rise=5
let tau_low_ps = ((ls5 - ls1) - (lf5 - lf1))/4*1e12
let ts_low_ns = (ls5 - ls1)/4*1e9
let tf_low_ns = (lf5 - lf1)/4*1e9
print tau_low_ps ts_low_ns tf_low_ns

* steps of at most 50 ps leave a code inside the 80 ps window whenever the
* reachable span overlaps it, so the distance of the span's ends past the
* window's far edges decides the trim
let above = $tau_high - 350
let below = 430 - tau_low_ps
let trim_margin_ps = min(above, below)
print trim_margin_ps
.endc

.end
