kuro-splitfeed wideband LNA
===========================

kuro-splitfeed is an inductorless, noise-canceling receive LNA for a broadband coax transceiver on IHP SG13G2. It matches a 50 ohm port from 50 MHz to 2 GHz, runs from a 1.2 V analog rail and drives a passive-mixer load of 1 kohm in parallel with 0.3 pF. Every figure on this page is untrimmed.

A CMOS inverter with resistive shunt feedback matches the input. The feedback resistor is split into Rf2 (input side) and Rf1 (output side), and the canceller is driven from the tap between them. At the tap the signal is only (1 - gm1 Rf2) times the input swing, while the inverter's channel noise appears there in phase with the stage output. A common-source M2 from the tap and a source follower M3 from the stage output are summed at out, so the inverter's noise and distortion cancel while the signal adds. The technique follows "A Power-Efficient Noise Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs" (Oki et al.), Section 3.

::

    VDDX --- 1 nH + 0.63 ohm bondwire --- vdd ---+-------------+----------------------+
                                                 |             |                      |
                                             lna_decap     lna_bias: beta multiplier  |
                                            (C + series R)  with rppd, start-up,      |
                                                            current outputs           |
                                                          ib1 |   ib2 |   ibp |       |
    50 ohm port -- 10 nF (board) --+                          |       |       |       |
                                   |                         M1r     M2r     Mpr   (references)
                             rfin (pad) -- M1p gate           |RB1    |RB2    |RBp
                              |   +-- C1 -- g1 -- M1n gate ---+       |       |
                              fb -- Rf2 -- tap -- Rf1 -- stg          |       |
                                            |              |          |       |
                                            +-- C2 -- g2 --+----------+       |
                                                           +-- C3 -- g3       |
                                g2 -- M2 (common source) --+                  |
                                g3 -- M3 (follower) -------+-- out -- 1 kohm || 0.3 pF
                                Mp (PMOS current source) --+   (mixer load)   |
                                                                              +

The LNA has no trim. Its bias comes from an on-chip constant-gm beta multiplier that starts by itself, and the pin en turns the whole LNA off. With en low, the bias lines are held off, M1p's supply is opened, and rfin is held near its operating level, so that the board capacitor does not have to be charged again at wake-up.

Pins
----

=====  =========  ====================================  =============================================
Pin    Direction  DC level                              Function
=====  =========  ====================================  =============================================
rfin   input      0.40 to 0.72 V, 0.56 V at tt (B)      RF input, self-biased through Rf1 + Rf2; AC-couple it
out    output     0.34 to 0.68 V, 0.51 V at tt (B, C)   RF output into the mixer, DC-coupled
en     input      0 V or vdd                            high enables the LNA, low powers it down; CMOS input, no pull
vdd    supply     1.08 to 1.32 V                        analog supply, on-die decoupling
vss    ground     0 V                                   ground and substrate
=====  =========  ====================================  =============================================

The letters name the runs listed under `Runs`_. The rfin levels are those of the four corners. The out levels cover the corners and the crossings, with the 1 kohm load in place. en must be driven from the same supply as vdd, and never left open. Its input inverters switch near half of vdd, and one threshold sets the whole mode, so a slow edge on en cannot leave the core enabled without its bias.

Operating conditions
--------------------

=====================  ==========================================  ===========
Condition              Range                                       Typical
=====================  ==========================================  ===========
Supply vdd             1.08 to 1.32 V (at VDDX, before the wire)   1.2 V
Temperature            -40 to 85 C                                 27 C
Source                 50 ohm                                      
Load at out            1 kohm rppd in parallel with 0.3 pF MIM     
Signal band            50 MHz to 2 GHz                             
=====================  ==========================================  ===========

The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs), slow_hot (ss, 1.08 V, 85 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The crossings are nine more combinations of process, supply, temperature and passives within the same ranges (sf and fs included).

Board and package interface
---------------------------

Every figure on this page assumes the interface below, and you should reproduce it if you want the same figures.

- rfin must be AC-coupled, because it sits at the inverter's self-bias level. The testbenches use 10 nF on the board between the 50 ohm port and the rfin pad. At power-up the core's precharge diode charges this capacitor for about 4 us, and Rf1 + Rf2 finish the settling (see `Power-on and start-up`_). A much larger capacitor settles more slowly. In power-down the core holds rfin near its operating level, so the capacitor stays charged.
- The rfin pad (31 fF) and its route to the core (15 fF) are part of the LNA and are included in every figure.
- vdd enters through a bondwire of 1 nH with Q 10 at 1 GHz (0.63 ohm in series). The supply figures are taken at VDDX, on the board side of the wire.
- out drives the passive-mixer load directly, with no coupling capacitor. The figures assume 1 kohm (rppd) in parallel with 0.3 pF (cap_cmim). The 1 kohm to ground carries about 0.5 mA of out's DC level, so a mixer with a different DC path will move out.
- The on-die decoupling uses 137,200 um2 of MIM. With the core and the bias, the LNA uses 154,221 um2, 88% of the kit's recommended MIM total per chip (174,800 um2, rule MIM.gR), so a chip that holds the LNA has little MIM left for other blocks.
- en must come from a driver on the same supply as vdd. The testbenches drive it through 1 kohm.

Electrical characteristics
--------------------------

Min and max cover the four corners and, where the column Span says so, the nine crossings as well. Typ is tt. A limit is the specification's. The view says which netlist was simulated: "extracted" means lna_core extracted by Magic from the drawn layout (capacitance only), with lna_bias and lna_decap as schematics.

============================================  ========  ========  ========  =====  ============  ==================  =========  ====
Parameter                                     Min       Typ       Max       Unit   Limit         Span                View       Run
============================================  ========  ========  ========  =====  ============  ==================  =========  ====
S11, worst from 50 MHz to 2 GHz               -11.96    -11.74    -11.15    dB     at most -10   corners, crossings  extracted  B, C
Gain into the load, worst 50 MHz to 2 GHz     12.84     14.15     15.31     dB     at least 12   corners, crossings  extracted  B, C
Gain into the load at 1 GHz                   14.44     15.51     16.47     dB                   corners, crossings  extracted  B, C
NF, worst from 200 MHz to 2 GHz               2.00      2.68      3.38      dB     at most 4.5   corners, crossings  extracted  B, C
NF at 1 GHz                                   1.87      2.51      3.17      dB     stretch 3.5   corners, crossings  extracted  B, C
NF, worst from 50 MHz to 200 MHz              2.53      3.18      3.83      dB                   corners, crossings  extracted  B, C
IIP3, tones at 840 and 860 MHz                -3.75     -0.53     -0.53     dBm    at least -10  corners             schematic  D
IIP3, tones at 840 and 860 MHz                -3.74     -0.03     1.24      dBm                  corners, crossings  extracted  B, C
Input P1dB, 1 GHz                             -14.76    -12.60    -11.81    dBm                  corners             extracted  E
Input P1dB, 200 MHz                           -15.86    -13.57    -12.76    dBm                  corners             extracted  E
Output amplitude at P1dB, 1 GHz               317       414       441       mV                   corners             extracted  E
Supply margin, 10 MHz to 2 GHz                12.78     13.23     13.67     dB     at least 9    corners, crossings  extracted  B, C
Supply-to-output gain, worst                  2.13      2.79      3.51      dB                   corners, crossings  extracted  B, C
Reverse isolation S12, worst 50 MHz to 2 GHz  -29.14    -27.88    -26.63    dB                   corners             extracted  A
Output impedance magnitude, 100 MHz           30.61     36.08     42.56     ohm                  corners             extracted  A
Output impedance magnitude, 1 GHz             30.54     35.64     41.66     ohm                  corners             extracted  A
Output impedance magnitude, 2 GHz             27.24     31.62     36.82     ohm                  corners             extracted  A
S22, worst from 50 MHz to 2 GHz               -13.03    -11.29    -9.66     dB                   corners             extracted  A
Idle power                                    7.09      11.13     17.04     mW     at most 14    corners, crossings  extracted  B, C
Supply current 20 us after every ramp         6.54      9.24      12.89     mA                   corners, crossings  extracted  B, C
Phase margin, source and open input           92.1      94.0      95.8      deg    at least 45   corners, crossings  extracted  B, C
Gain of a 1 GHz tone after the supply ramp    14.42     15.51     16.47     dB     at least 12   corners, crossings  extracted  B, C
Bias current after every ramp, smallest       124.3     169.4     223.8     uA     at least 10   corners, crossings  extracted  B, C
Supply current with en low                    0.30      0.51      1.86      uA     at most 10    corners, crossings  extracted  B, C
Wake-up from en's half level, worst           4.81      4.81      6.68      us     at most 10    corners, crossings  extracted  B, C
============================================  ========  ========  ========  =====  ============  ==================  =========  ====

Note the following about some of these rows.

- The gain is the voltage gain from the rfin node into the load, as the specification defines it. The 50 ohm gain S21 of the two-port is lower (11.12 to 11.98 dB at 1 GHz over the corners, run A), because 50 ohm loads out far more than the mixer does.
- The NF below 200 MHz rises towards 50 MHz, where the coupling corners of the input begin to show. The 50 MHz edge is interpolated between the noise sweep's points at 47.3 and 50.1 MHz.
- IIP3 is bound on the schematic, which gives -0.53 / -2.79 / -3.75 / -1.08 dBm at tt / slow_cold / slow_hot / fast_hot (run D). The extracted core gives -0.03 / -2.21 / -3.20 / -0.63 dBm at the same corners (run B).
- P1dB is measured on bursts of 25 tone periods from the operating point, with the fit over the last 10. The coupling networks settle in 0.2 to 5 us, which no transient run here covers, so a continuous tone that shifts their bias can compress at a different level. The sweep steps 2 dB from -20 to 0 dBm, and the point is interpolated between steps, with -30 dBm as the small-signal reference.
- S12, S22 and the output impedance are taken with 50 ohm at both ports, rfin through the 10 nF board capacitor and out through a 1 uF block. The output impedance is that of the LNA alone, with rfin ended in 50 ohm, so it is what the mixer load sees.
- The power limit holds at tt only. The power is taken from the function testbench, averaged over 500 ns before the tone, and reaches 17.04 mW at fast_hot (1.32 V).
- The input match depends on the load at out through S12. With 50 ohm at out, S11 reaches -9.65 dB at slow_hot (run A), against -11.24 dB with the mixer load (run B). The specification's S11 row holds with the mixer load; a test setup that ends out in 50 ohm does not show the match that the mixer sees.

Mismatch
~~~~~~~~

Twelve fixed-seed mismatch samples at tt (run B) give these worst figures on the extracted core: S11 of -11.64 dB, gain of 13.71 dB, NF of 2.83 dB, IIP3 of -0.42 dBm and a supply margin of 12.65 dB. Twelve samples at slow_hot give a gain of 12.42 dB at worst.

Runs
~~~~

====  ==============================================================================================================  ==========
Run   Command                                                                                                         Commit
====  ==============================================================================================================  ==========
A     ``make touchstone`` (sparam at each corner)                                                                     ff3609c
B     ``signoff run signoff/lna.toml`` (verdict SIGNOFF PASS), which includes the model testbench at each corner       ff3609c
C     ``make crossings``                                                                                              242c29d
D     ``signoff sim signoff/lna.toml rf iip3 devices --corner C --samples 0 --schematic`` at each corner              ff3609c
E     ``signoff sim signoff/lna.toml compression --corner C --samples 0`` at each corner                              242c29d
F     ``make rc`` (rf at slow_hot, with wire resistance and with capacitance only)                                    ff3609c
====  ==============================================================================================================  ==========

Commit 242c29d has the netlists, the layout script and the testbenches of ff3609c; the later commits changed the model testbench (an ngspice option that keeps its operating points regular), the text of one row and the documents. The plots are drawn by the scripts in ``doc/`` from the run folders of run B, and the output-impedance plot from those of run A.

Frequency response
------------------

.. figure:: rf_corners.png

   S11, gain into the load and NF against frequency at tt, slow_cold, fast_hot and slow_hot, extracted core (run B). The shaded bands are those of the limits.

.. figure:: zout_tt.png

   Output impedance as magnitude and as parallel R and C, and S21 and S12 in 50 ohm, at tt, extracted core (run A).

.. figure:: supply_corners.png

   Gain from rfin (solid) and from VDDX (dashed) to out at the four corners, extracted core (run B).

S-parameter files
~~~~~~~~~~~~~~~~~

``make touchstone`` runs the sparam testbench at every corner of ``signoff/lna.toml`` and writes ``build/touchstone/lna_CORNER.s2p`` (10 MHz to 3 GHz, 50 ohm at both ports, rfin through the 10 nF board capacitor). The header of each file names its corner, commit and views. To predict the gain into another load, terminate port 2 of the file in that load. With an ideal 1 kohm in parallel with 0.3 pF, the tt file gives 15.54 dB at 1 GHz (run A), against 15.51 dB from the rf testbench with the kit's rppd and MIM (run B).

Linearity
---------

.. figure:: twotone_tt.png

   Fundamental and IM3 at out against the available power per tone, tones at 840 and 860 MHz, with the 1:1 and 3:1 lines through the upper level, at tt, extracted core (run B). Only the iip3 testbench's two levels are simulated.

Power-on and start-up
---------------------

The beta multiplier has its own start-up device, and the LNA needs no power-on sequence. Tie en to vdd, or drive it from a digital output on the same supply. The startup testbench ramps vdd four ways, with en following vdd through 1 kohm, and reads every bias current, out and the supply current 20 us after each event. At tt on the extracted core (run B) the bias current ib1 passes 10 uA when vdd reaches 0.46 V and 90% of its final value at 0.90 V on the 100 us ramp. After a 100 ns ramp, out is within 5 mV of its final 0.506 V after 5.6 us. After a 2 us drop to 0.4 V it is back within 5 mV 1.3 us after vdd returns, and after a 10 us pause at 0.7 V it is within 5 mV 4.2 us after the ramp ends. The final currents are 169.4 uA (ib1), 225.8 uA (ib2) and 212.2 uA (ibp).

At power-up the 10 nF board capacitor at rfin has to charge to the inverter's self-bias level. A PMOS diode from rfin to vdd, switched on while a 1 pF timing capacitor holds its switch's gate low, charges it within about 3 us, and lets go about 4 us after the ramp, when a weak pull-up has charged the timing capacitor (function testbench on the schematic, recorded with the design failures). After that, Rf1 + Rf2 finish the settling. In the function testbench, whose tone starts 10 us after the start of a 1 us supply ramp, rfin, the tap and stg move at most 1.82 mV in the 500 ns before the tone at every corner and crossing (runs B and C). You should allow 10 us after the supply is up before you rely on the gain. The diode's off-state capacitance costs about 0.12 dB of S11 at fast_hot (rf testbench, schematic).

.. figure:: startup_tt.png

   vdd, out and the bias currents ib1, ib2 and ibp after a 100 us ramp, a 100 ns ramp, a 2 us drop to 0.4 V and a 10 us pause at 0.7 V, at tt, extracted core (run B).

Power-down
----------

With en low, the LNA draws only leakage. One input inverter on en in the core drives every hold there: M1p's supply switch opens, RB3's top end falls so that M3 turns off, and a 0.3 uA PMOS diode and sink hold rfin near its operating level, so that the board capacitor is still charged at wake-up. The bias holds every PMOS gate at vdd from a second inverter stage behind its own input inverter, which has the core's size, so one threshold near half of vdd sets the whole mode and a slow edge on en cannot leave the core enabled without its bias.

The powerdown testbench starts from the operating point with en low (the long-sleep state, with the board capacitor at its sleeping level), reads the supply current at VDDX with the decoupling included, then wakes the LNA, sleeps 20 us, wakes it again, and amplifies a -30 dBm tone at 1 GHz. A second run wakes the LNA on an en edge that rises over 8 us (10 to 90%) through its driver's 1 kohm. Each wake is counted from en's half level until out, rfin and stg stay within 5 mV of their final levels. Figures are from the extracted core (run B); min and max also cover the crossings (run C).

==================================================  ========  ========  ========  =====  ============
Parameter                                           Min       Typ       Max       Unit   Limit
==================================================  ========  ========  ========  =====  ============
Supply current with en low                          0.30      0.51      1.86      uA     at most 10
Wake-up, worst of the three wakes                   4.81      4.81      6.68      us     at most 10
Gain of a 1 GHz tone after the second wake-up       14.41     15.49     16.46     dB     at least 12
rfin with en low                                    0.368     0.508     0.640     V
==================================================  ========  ========  ========  =====  ============

At the four corners the supply current with en low is 0.51 / 0.40 / 0.30 / 1.86 uA at tt / slow_cold / slow_hot / fast_hot, and the wake-ups take:

==================  =======  =========  ========  ========
Wake                tt       slow_cold  slow_hot  fast_hot
==================  =======  =========  ========  ========
From long sleep     1.49 us  5.84 us    6.22 us   5.18 us
After 20 us asleep  4.81 us  6.13 us    5.83 us   3.34 us
On the slow edge    1.83 us  3.42 us    6.53 us   1.44 us
==================  =======  =========  ========  ========

en drives only the gates of the two input inverters, one in the core and one in the bias.

Layout
------

The drawn core lna_core covers 31,275 um2 (171.7 x 182.2 um), passes the kit's DRC with no violation and matches its schematic in LVS (``signoff run signoff/core.toml``, commit ff3609c), and the kit's antenna deck finds no violation (``make antenna``). The coupling capacitors C1, C2, C3 and Mp's filter capacitor fill the upper part. The inverter with its Rf units, M1p's supply switch, M3, the precharge and the three matched arrays with their references sit in rows between vdd and vss straps on Metal4 and Metal5. Every segment is drawn for its current at fast_hot within the kit's current density, and the project's check compares each drawn width and cut count with the layout script's current table. lna_bias and lna_decap stay schematics in this release.

Every port is on the cell edge, on the metal that the top level will use:

=====  ===========  ==========
Port   Edge         Metal
=====  ===========  ==========
rfin   left         TopMetal2
fb     left         Metal3
en     left         Metal3
ib1    left         Metal5
ib2    left         Metal5
ibp    left         Metal5
out    bottom       Metal4
vss    bottom       Metal5
vdd    right        Metal5
=====  ===========  ==========

The core holds 15,669 um2 of MIM (C1, C2 and C3 14,092 um2, Cp 900 um2, the precharge's timing capacitor 677 um2), the bias 1,352 um2 and the decoupling 137,200 um2.

With wire resistance extracted as well (run F), the gain at slow_hot is 12.47 dB and the NF 3.61 dB, against 12.84 and 3.38 dB with capacitance only, the view of every other figure on this page: 0.36 dB of gain and 0.23 dB of NF, more than the plan's aim of 0.2 dB.

.. figure:: lna_core_layout.png

   The drawn core lna_core, made by ``make plots`` from the built GDS.

Using the model
---------------

A Verilog-A model (``model/lna.va``) stands in for the LNA in a system simulation. It has the ports of ``lna`` (rfin, out, vdd, vss) and is a two-port in Y parameters (input admittance, reverse admittance, transconductance and output admittance, with complex pole pairs where the transistors need them). It also contains the input-referred noise voltage and current with their correlation, the supply current, the on-die supply admittance, the coupling from vdd to out, and odd third- and fifth-order terms. Every parameter is fitted to the transistors at one corner.

You compile it with ``make model``, which runs OpenVAF into ``build/model/lna.osdi``. The model testbench (``signoff sim signoff/lna.toml model --corner C``) simulates the extracted LNA at corner C, fits the model, and writes the model card ``lna_card.lib`` and the fitted values ``lna_fit.json`` in its run folder (``build/signoff/lna.sim.model/spec/model/C/``, or ``build/signoff/lna/spec/model/C/`` after ``signoff run``). To use the model in ngspice, load the compiled file and include the card of the corner you want::

    .control
    pre_osdi build/model/lna.osdi
    .endc
    .include lna_card.lib
    Nlna rfin out vdd vss lna_card

The ``pre_osdi`` block must come before the instance, as in the closed-form test of the model (``tests/cases/model_closed_form.spice``), or it can go in your ``.spiceinit``. Keep the board interface of this page around the instance, because the card holds the DC levels of rfin and out and the supply current of the fitted operating point.

The table gives the model's errors against the extracted transistors at each corner (the model testbench in run B). Gain is compared at 1 GHz, S11 from 50 MHz to 2 GHz, NF from 200 MHz to 2 GHz, and the supply gain from 10 MHz to 2 GHz. The last two rows compare both into loads that the fit does not see.

=======================================  =========  =========  ========  ========
Error of the model                       slow_cold  slow_hot   tt        fast_hot
=======================================  =========  =========  ========  ========
Gain at 1 GHz (dB)                       0.002      0.001      0.0001    0.00002
S11, worst difference (dB)               0.07       0.06       0.04      0.02
NF, 50 ohm source (dB)                   0.04       0.04       0.02      0.04
NF, 20, 100 and 250 ohm sources (dB)     0.09       0.09       0.06      0.08
NF, 50 ohm plus 8 nH (dB)                0.03       0.03       0.02      0.04
Supply-to-output gain (dB)               0.022      0.021      0.016     0.010
IIP3 (dB)                                0.008      0.003      0.007     0.0006
Compression at -10 dBm, 1 GHz (dB)       0.03       0.009      0.016     0.0005
Gain into 50 ohm at out (dB)             0.009      0.009      0.002     0.002
S11 with 2 pF more at out (dB)           0.10       0.09       0.07      0.03
=======================================  =========  =========  ========  ========

The model holds within these limits, which the model file also states:

- Frequency from 10 MHz to 3 GHz, the fitted sweep.
- Input level up to a peak of about 0.12 V at rfin (one tone of -10 dBm or two of -20 dBm available). Beyond that the polynomial folds back instead of saturating.
- Supply at the corner's own value. Off it, only the supply current, out's DC level and the supply coupling move, linearly.
- Load fitted with 1 kohm in parallel with 0.3 pF. The reverse admittance carries gain and match to other loads (the testbench checks 50 ohm at out and 2 pF more at out, see the table), while out's DC level and the compression terms hold for the fitted load alone.
- Temperature of the fit. For another temperature, fit the model there (``signoff sim signoff/lna.toml model --corner tt --at temp=T``), as ``make sweeps`` does.

.. figure:: model_tt.png

   S11, gain and NF of the model against the extracted transistors at tt (model testbench at tt, run B).
