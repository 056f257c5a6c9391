* lna_decap
.subckt lna_decap vdd vss

* damped group 1
XRd1 vdd damp1 vss rppd w=20u l=0.5u b=0 $ 10 ohm, four groups give 2.5 ohm near sqrt(L/C)
XC11 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC12 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC13 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC14 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC15 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC16 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC17 damp1 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF

* damped group 2
XRd2 vdd damp2 vss rppd w=20u l=0.5u b=0 $ 10 ohm, four groups give 2.5 ohm near sqrt(L/C)
XC21 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC22 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC23 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC24 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC25 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC26 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC27 damp2 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF

* damped group 3
XRd3 vdd damp3 vss rppd w=20u l=0.5u b=0 $ 10 ohm, four groups give 2.5 ohm near sqrt(L/C)
XC31 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC32 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC33 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC34 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC35 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC36 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC37 damp3 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF

* damped group 4
XRd4 vdd damp4 vss rppd w=20u l=0.5u b=0 $ 10 ohm, four groups give 2.5 ohm near sqrt(L/C)
XC41 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC42 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC43 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC44 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC45 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC46 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF
XC47 damp4 vss cap_cmim w=70u l=70u $ 7.4 pF unit, 28 give 206 pF

.ends lna_decap
