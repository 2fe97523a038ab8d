* the pull-up's gate gp reached from the LV taper through a capacitor, so gp can be held at vgd
* while vlo is absent without forward-biasing the taper's wells
.subckt gpcouple gpl gpn gp vss

* coupling
* 45 pF against ~2.5 pF on gp (the pull-up's gate and Miller charge): ratio ~0.95, so gp swings
* ~0.95 vlo; 45 pF kept the gate's rise within 1 ps of a straight wire (driver bench, tt)
XCc gpl gp cap_cmim w=173u l=173u

* low-level restore
* gate on gpn, the taper's third stage: pulls gp to vss each on phase, so the pull-up's drive at
* gp low is the straight wire's; 20 um left gp 30 to 60 mV up and the rise 5 to 7 ps slower
XMn gp gpn vss vss sg13_hv_nmos w=100u l=0.45u ng=20

* idle level
* 200 kohm to gpl: with ~50 pF on gp the level follows gpl over ~10 us, slower than a 1 us vlo
* ramp; with vlo absent it draws vgd/200 kohm (<= 9 uA) through the detector's hold
XRdc gp gpl vss rhigh w=0.5u l=73.5u b=0
.ends gpcouple
