* lna_couple
.subckt lna_couple rfin tap stg g1 g2 g3 r1 r2 r3 vss

* coupling
XC1 rfin g1 cap_cmim w=52u l=52u $ 4.1 pF, 0.93 of rfin reaches M1n past its Miller load
XC2 tap g2 cap_cmim w=58u l=58u $ third of C2, 15 pF in all against about 1 pF at g2; bottom plate on g2
XC2b tap g2 cap_cmim w=58u l=58u $ third of C2, each under the 5625 um2 of one MIM
XC2c tap g2 cap_cmim w=58u l=58u $ third of C2
XC3 stg g3 cap_cmim w=36u l=36u $ 1.9 pF, the follower gate is light

* gate bias
XRB1 r1 g1 vss rhigh w=0.5u l=12u b=0 $ 39 kohm, 1.0 MHz corner with C1
XRB2 r2 g2 vss rhigh w=0.5u l=4u b=0 $ 13 kohm, 0.8 MHz corner with C2
XRB3 r3 g3 vss rhigh w=0.5u l=26u b=0 $ 84 kohm, 1.0 MHz corner with C3; r3 is vdd when enabled

.ends lna_couple
