M2 finger transfer curve
.lib cornerMOSlv.lib mos_tt
.temp 27

* drain held at out's DC level at tt
Vd d 0 0.49
Vg g 0 0.5
XM2 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* tight tolerances, since the test takes a third derivative
.options reltol=1e-9 abstol=1e-15 vntol=1e-12

.control
set num_threads=1
dc Vg 0 1.2 0.0025
wrdata sizing_m2_finger.txt -i(Vd)
quit
.endc
.end
