..  ---------------------------------------------------------------------------
..  datasheet.rst
..  Datasheet of the self-mixing frequency tripler
..  ---------------------------------------------------------------------------

==========================
puretone-tripler datasheet
==========================

1 Description
=============

puretone-tripler is a hard IP block on IHP SG13G2 that multiplies an 8.5 to
9.5 GHz differential clock by three, for an optical-link chip. A push-push
doubler makes a 2f current from the input, and a double-balanced quad that
the input switches at f mixes it with the input, so that the output at 3f
covers 25.5 to 28.5 GHz. A series trap at f across the quad's load removes
the lower sideband (2f - f), and a degenerated buffer drives a 100 ohm
differential load. The doubler and the quad are drawn from kit PCells. The
bias, the input buffer and the output buffer exist as schematics, and the
transformer and the coils are lumped models of top-metal spirals that lie
outside the drawn core.

The block diagram is shown below with the nets of the top level.

::

                    ep, en             col, vfeed           s1, ct, s2
    inp, inn --> inbuf --+--> doubler --------> xfmr primary ==> secondary --> quad emitters
                         |      2f                                               |
                         +---------------------------------------> quad bases, f |
                                                                                 |
                                        qp, qn, trap: load, tank and f trap <----+
                                                  |
                         outp, outn <-- outbuf <--+
                         100 ohm        vfo feeds the output coils

    bias --> ibuf, idbl, iquad, iout (into a mirror input in each block)

1.1 Input buffer
----------------

Each input is AC-coupled by a 2 pF MIM capacitor onto a 50 ohm rppd
termination to vcc, which also biases the base of an npn13G2 emitter
follower (Nx = 2). The coupling stays under 9 ohm at 8.5 GHz, so the source
sees the termination alone. Each follower runs at 3 mA (1.5 mA an emitter,
near peak fT) from an NMOS sink that copies ibuf 15 times. The followers'
emitters (ep, en) drive the doubler and the quad's bases together, which
keeps both switching loads off the terminations.

1.2 Doubler
-----------

Two npn13G2 (Nx = 3 each) are driven in antiphase from ep and en, and their
collectors are joined at col. Their currents at f cancel there, and the
rectified 2f current flows in the transformer primary. The pair has no
tail. Each device idles at about three times the current of a diode
replica (Nx = 1) that carries idbl (100 uA), and under drive the pair
draws about 5 mA, set by the drive. The replica reaches the bases through
2 kohm rppd feeds, which settle in about 1 ns against the 0.5 pF coupling
capacitors, so that the pair's bias follows a fast supply ramp. The
primary is fed from vfeed, which sits 100 ohm of rppd below vcc and is
bypassed by 2 pF. The drop holds the collectors low enough for the pair's
peak VCE to stay under its rating at fast_hot in steady operation.

A 225 fF capacitor from col to ground tunes the 0.4 nH primary. The tuning
sets the phase of the 2f current at the quad, and with it the level of the
lower sideband at f, which is near its smallest with this value (*Phase of
the 2f current at the quad*). The primary was cut from 0.6 to 0.4 nH
because its swing put the pair's VCE over the rating fast and cold (*Doubler
VCE over the rating in the fast cold crossing*). In the layout the pair is
mirrored about its collector line, with the replica beside it.

1.3 Transformer
---------------

The centre-tapped transformer has a 0.4 nH primary and a 0.6 nH secondary,
coupled by k = 0.7 over the whole secondary. The two halves of the
secondary (s1, s2) drive the quad's two emitter pairs in antiphase, and the
centre tap (ct) returns the quad's DC tail current. The doubler and the
quad therefore carry separate bias currents, and neither is stacked on the
other.

1.4 Quad, load and trap
-----------------------

Four npn13G2 (Nx = 2) form a double-balanced quad. Pair a (Q1, Q2) takes its
emitters from s1 and pair b (Q3, Q4) from s2, with its collectors crossed.
The bases are switched at f from ep and en through 0.94 pF, and are biased
by a VBE-tracking string (2.2 kohm, diode, 2.2 kohm) that keeps the tail
NMOS in saturation. The tail copies iquad 20 times (4 mA) into the centre
tap. The quad multiplies the 2f current by its switching at f, which gives
3f and the lower sideband at f. Because the quad is double-balanced, its
DC tail current does not reach the output at f.

Each collector (qp, qn) is loaded by a 200 ohm rppd to vcc, which sets the
loaded Q of the 27 GHz tank near 3, and by a 3 nH coil to vcc that carries
the DC (*Quad tank with no resistive load*). Across the collectors, a
0.5 nH trap coil in series with 0.62 pF resonates at 9 GHz and shorts the
lower sideband. Above f the trap coil is the main inductance of the 27 GHz
tank. A 32 fF capacitor across the collectors centres the tank with the
extracted wiring in place (*Quad tank detuned by the extracted wiring*). In
the layout the four transistors sit in one row in the order Q1 Q3 Q4 Q2,
so that each emitter pair has its centroid on the axis, and the collector
rails change places once on the axis.

1.5 Output buffer
-----------------

The quad's collectors drive a differential pair of npn13G2 (Nx = 8) through
74 fF coupling capacitors, which keep the drive inside the pair's linear
range. The pair is degenerated by 60 ohm of rppd between split emitters,
each with a separate NMOS tail that copies iout 21 times (7.5 mA a side at
tt). A limiting pair
was tried first and mixed 3f and 5f into f (2(3f) - 5f), which left HRR1
at 21 dBc at the load (*Limiting output buffer remakes the fundamental*).
The two tails carry 11.2 mA together at slow_cold, 15.1 mA at tt and
19.1 mA at fast_hot at the operating point (0.74 and 1.26 times typical),
and 11.0, 14.9 and 18.9 mA driven at 9 GHz (the wake testbench's
operating point and driven reference, ``signoff sim`` on commit 3532b5f).

The collectors are the outputs. Their 0.5 nH load coils are fed from vfo,
which sits 19 ohm of rppd below vcc and is bypassed by 5.4 pF. The drop
follows the tail current, which keeps the output pair's VCE under its
rating in steady operation both hot and at the fast cold corner with high
supply (*Output buffer VCE above 1.6 V at fast_hot*).

1.6 Bias and start-up
---------------------

The bias block is a delta-VBE core of a unit npn13G2 diode (Q1) against
eight unit emitters (Q2A to Q2H). Q1 carries about 9.5 times the bank's
current, which puts VT ln 76 (about 112 mV at tt) across R1 (about
6.7 kohm). A PMOS copy of the bank's current and an NMOS copy feed an hv
PMOS reference diode at 100 uA, whose output mirror feeds Q1 and gives
ibuf 200 uA, idbl 100 uA, iquad 200 uA and iout 400 uA at tt. Each block
copies its current in a local mirror. Every mirror gate has under 1 pF,
so that the tails settle as fast as the bias outputs (*Design review of
the tripler*, section 1, finding 5). The core's current is flat with
temperature and follows the supply: at 1.5 V and tt it is 0.99 times at
85 C what it is at -20 C (bias_ptat), and the outputs move by 16.8 to
21.6 percent over 1.425 to 1.575 V (bias_line), both unmet (section 9.1).

The start-up device (MP_kick) feeds the core's base line while a copy of
the output current (MP_sense against a sink of about 7 uA) is below 33 to
45 percent of its final value. At the operating point it carries under
1 nA.

When en rises, two sg13_hv PMOS drive about 3.5 times idbl and 1.9 times
ibuf into those lines for a timed window of about 7 to 13 ns, and a
0.15 pF MIM holds the bias block's NMOS copy node down until its device
conducts. The doubler's bias then settles with the core, and no sg13_lv
device sees more than 1.3 V while the block wakes (lv_rating, section
4.1; *sg13_lv devices over 1.3 V at wake*).

2 Pins
======

The pins of the top cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 30

   * - Pin
     - Direction
     - Description
     - DC level
   * - inp, inn
     - input
     - 8.5 to 9.5 GHz differential clock. 50 ohm to vcc on chip, behind a
       2 pF series MIM capacitor.
     - no DC path on chip, so the source's DC level is blocked
   * - outp, outn
     - output
     - 25.5 to 28.5 GHz into 100 ohm differential. Collectors of the output
       pair, each with a 0.5 nH load coil from vfo.
     - 1.15 V at tt, 1.16 V at slow_cold, 1.13 V at fast_hot (input
       absent)
   * - en
     - input
     - CMOS enable referred to vcc and gnd, edges of 100 ps. At least
       0.7 vcc runs the block, at most 0.3 vcc powers it down to at most
       10 uA (5.83 uA at fast_hot in the CI run of commit 3532b5f).
     - gates of sg13_hv inverters only
   * - vcc
     - supply
     - 1.5 V +/- 5 percent
     -
   * - gnd
     - supply
     - ground
     - 0 V

The output DC levels come from the operating point of a copy of the chain
testbench of the sign-off run of commit 3484a84, with the input sources at
0 V. In every testbench the load is a 100 ohm resistor between outp and
outn, with no DC path to ground.

3 Operating conditions
======================

3.1 Conditions
--------------

The tripler is specified under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vcc
     - 1.425
     - 1.5
     - 1.575
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input frequency, f
     - 8.5
     - 9.0
     - 9.5
     - GHz
   * - Output frequency, 3f
     - 25.5
     - 27.0
     - 28.5
     - GHz
   * - Available input power, differential
     -
     - 0
     -
     - dBm
   * - Source impedance, each side
     -
     - 50
     -
     - ohm
   * - Load impedance, differential
     -
     - 100
     -
     - ohm

The input is driven by two 50 ohm sources in antiphase, each 0.4472 V peak
open-circuit, which is 0 dBm available from the differential source. The
chain rows of section 4 are judged at this drive, and the curves of
section 5 also cover -6 to +6 dBm.

3.2 Simulated corners
---------------------

The rows of the specification are run at the three corners in the
following table, except the rows that name a single corner. Passives and
bipolars follow the transistors.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 14 12

   * - Corner
     - Process
     - vcc (V)
     - Temp (C)
     - res, cap
     - hbt
   * - tt
     - tt
     - 1.5
     - 27
     - typ
     - typ
   * - slow_cold
     - ss
     - 1.425
     - -20
     - wcs
     - wcs
   * - fast_hot
     - ff
     - 1.575
     - 85
     - bcs
     - bcs

The rows on VCE and forward B-C voltage run each corner at -20 and 85 C
with the corner's own supply, because the doubler's swing is largest fast
and cold and the feeds of the doubler and the output coils drop least in
the cold. The mismatch row runs 20 samples of a fixed seed at tt.

The chain, the bias ramp and the quiet testbench are also run at the
crossings of supply, temperature and process, listed in the following
table (*Crossing runs of the tripler*, section 1). CI runs the chain at
every corner of the table and at slow_cold, which is repeated there so
that every testbench has a run at the slow end. ``make crossings`` runs
the bias ramp, the quiet, start-up and wake testbenches there too.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 14 12

   * - Corner
     - Process
     - vcc (V)
     - Temp (C)
     - res, cap
     - hbt
   * - fast_hot_low
     - ff
     - 1.425
     - 85
     - bcs
     - bcs
   * - fast_cold_high
     - ff
     - 1.575
     - -20
     - bcs
     - bcs
   * - slow_fast_passives
     - ss
     - 1.425
     - -20
     - bcs
     - wcs
   * - fast_slow_passives
     - ff
     - 1.575
     - 85
     - wcs
     - bcs
   * - slow_hot_low
     - ss
     - 1.425
     - 85
     - wcs
     - wcs
   * - slow_cold_high
     - ss
     - 1.575
     - -20
     - wcs
     - wcs
   * - sf_cold_low
     - sf
     - 1.425
     - -20
     - wcs
     - wcs

4 Specification
===============

4.1 Tripler
-----------

The chain rows are judged at the drive and load of section 3.1, at 8.5,
9.0 and 9.5 GHz input unless the row names one frequency. Limit is the
row's bound. Typ is the row's figure at tt, which for a row over the
band is its worst over the band there. Min and Max are the extremes over
every corner, frequency, temperature end and mismatch sample that the row
runs. A dash marks a figure that a row at a single point does not have, and
an empty cell a figure not measured yet.

The measured figures come from the sign-off of the tripler's
configuration in the CI run (.ci/run on a clean clone) of commit 3532b5f.
In that run the doubler and the quad are simulated as extracted from
their layouts (capacitance only), and the bias, input buffer and output
buffer as schematics with wire loads between the blocks. This is marked
"extracted core" below. signoff's table marks every row "on the
schematic", because three of the five cells have no layout. The rows that
the specification sets on the schematic (mismatch, start-up and power) are
run on the extracted core, which is the harsher case.

The rows of the specification and the project's own rows (vce_max to
lv_rating) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 11 8 8 8 7 12 12 10

   * - Row
     - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
     - Status
   * - main_tt
     - Third harmonic over every other output tone, tt, 9 GHz
     - at least 10
     - \-
     - 25.12
     - \-
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - main
     - Third harmonic over every other output tone
     - at least 10
     - 20.02
     - 23.22
     - 28.32
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - cg
     - Conversion gain, P(3f) out less P(f) available in
     - at least -6
     - -1.96
     - -0.22
     - 2.41
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - hrr1
     - First-harmonic rejection, P(3f) less P(f) at the output
     - at least 30
     - 34.81
     - 39.22
     - 46.35
     - dBc
     - CI 3532b5f
     - extracted core
     - met
   * - hrr1_mismatch
     - First-harmonic rejection, worst of 20 mismatch samples, tt
     - at least 26
     - 38.12
     - 38.12
     - 45.22
     - dBc
     - CI 3532b5f
     - extracted core
     - met
   * - hrr1_stretch
     - First-harmonic rejection, stretch goal, tt
     - at least 36
     - 39.22
     - 39.22
     - 43.78
     - dBc
     - CI 3532b5f
     - extracted core
     - met (stretch)
   * - hrr2
     - Second-harmonic rejection, P(3f) less P(2f) at the output
     - at least 25
     - 79.06
     - 85.62
     - 103.38
     - dBc
     - CI 3532b5f
     - extracted core
     - met
   * - flatness
     - Conversion gain spread over the input band
     - at most 4
     - 0.75
     - 1.24
     - 1.96
     - dB
     - CI 3532b5f
     - model
     - met
   * - startup
     - Largest bias-current error from 20 ns after a 10 ns supply ramp
     - at most 5
     - 0.60
     - 0.85
     - 1.72
     - \%
     - CI 3532b5f
     - extracted core
     - met
   * - power
     - Supply power, input driven, tt, 9 GHz
     - at most 50
     - \-
     - 47.49
     - \-
     - mW
     - CI 3532b5f
     - extracted core
     - met
   * - model_agreement
     - Largest conversion-gain difference, model against transistors
     - at most 1.5
     - 0.23
     - 0.34
     - 0.34
     - dB
     - CI 3532b5f
     - model
     - met
   * - noise_floor
     - Additive output noise floor, estimate (section 7)
     - none
     - -151.20
     - -150.70
     - -149.63
     - dBc/Hz
     - CI 3532b5f
     - model
     - met (stretch)
   * - vce_max
     - Largest VCE of any npn13G2 in the chain, steady driven operation,
       -20 and 85 C
     - at most 1.6
     - 1.30
     - 1.50
     - 1.56
     - V
     - CI 3532b5f
     - extracted core
     - met
   * - vbc_max
     - Largest forward B-C voltage of any npn13G2 in the chain, -20 and 85 C
     - at most 0.3
     - 0.27
     - 0.59
     - 0.67
     - V
     - CI 3532b5f
     - extracted core
     - unmet, pending
   * - cg_margin
     - Conversion gain with 1.5 dB over the specification's limit
     - at least -4.5
     - -1.96
     - -0.22
     - 2.41
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - hrr2_balance
     - Second-harmonic rejection held by a symmetric quad load
     - at least 40
     - 79.06
     - 85.62
     - 103.38
     - dBc
     - CI 3532b5f
     - extracted core
     - met
   * - power_mismatch
     - Supply power, worst of a fixed-seed mismatch run, typical, 9 GHz
     - at most 50
     - 46.37
     - 49.01
     - 49.01
     - mW
     - CI 3532b5f
     - extracted core
     - met
   * - hrr2_mismatch
     - Second-harmonic rejection, worst of a fixed-seed mismatch run, typical
     - at least 25
     - 29.32
     - 29.32
     - 62.48
     - dBc
     - CI 3532b5f
     - extracted core
     - met
   * - window
     - Largest window-to-window move of the chain figures
     - at most 0.2
     - 0.002
     - 0.012
     - 0.019
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - quiet
     - Ringing decay after current kicks into the quad, the primary and the output, input absent
     - at least 40
     - 84.92
     - 85.52
     - 102.81
     - dB
     - CI 3532b5f
     - extracted core
     - met
   * - startup_margin
     - Largest bias-current error from 20 ns after a 10 ns supply ramp, with margin
     - at most 2.5
     - 0.60
     - 0.85
     - 1.72
     - \%
     - CI 3532b5f
     - extracted core
     - met
   * - startup_slow
     - Largest bias output error after a 1 ms supply ramp from the off state
     - at most 5
     - 0.00021
     - 0.00023
     - 0.00023
     - \%
     - CI 3532b5f
     - schematic (bias alone)
     - met
   * - bias_line
     - Largest move of any bias output over 1.425 to 1.575 V, of its 1.5 V value
     - at most 3
     - 16.82
     - 20.15
     - 21.62
     - \%
     - CI 3532b5f
     - schematic (bias alone)
     - unmet, pending
   * - bias_ptat
     - Bias core current at 85 C over that at -20 C, 1.5 V
     - at least 1.25
     - 0.98
     - 0.99
     - 1.00
     - \-
     - CI 3532b5f
     - schematic (bias alone)
     - unmet, pending
   * - pd_current
     - Supply current with en low, 100 ns after en falls or a supply ramp
     - at most 10
     - 0.87
     - 0.87
     - 5.83
     - uA
     - CI 3532b5f
     - extracted core
     - met
   * - wake
     - Largest bias-current error from 20 ns after en rises
     - at most 5
     - 0.25
     - 1.14
     - 2.26
     - \%
     - CI 3532b5f
     - extracted core
     - met
   * - lv_rating
     - Largest VDS, VGS or VGD of any sg13_lv device over the wake runs
     - at most 1.3
     - 1.07
     - 1.07
     - 1.10
     - V
     - CI 3532b5f
     - extracted core
     - met

The worst figure of each row lies at the following points: main, hrr1
and window at fast_hot and 8.5 GHz, cg at slow_cold and 8.5 GHz, hrr2 at
slow_cold and 9.5 GHz, hrr1_mismatch in sample 7 at 9.5 GHz,
hrr2_mismatch in sample 12 at 9.5 GHz, power_mismatch in sample 15,
startup and wake at slow_cold, vce_max and vbc_max at fast_hot with -20 C
and 9.5 GHz, pd_current and lv_rating at fast_hot, and quiet at fast_hot
on the kick into the bias core.

vce_max is judged in steady driven operation. During a supply ramp or a
wake with the input already driven, the VCE of the quad and of the
doubler pair exceeds 1.6 V for a few nanoseconds, the doubler pair's by
more than the quad's at the fast corners, because the boost into ibuf
drives the followers fully while the doubler runs boosted. After the
10 ns ramp the quad's VCE reaches 1.65 V at tt, 1.74 V at ss,
1.575 V, -20 C and 1.79 V at ff, 1.575 V, -20 C, with peaks over 1.6 V
for 1.7 to 4.2 ns. During a wake with the input driven it reaches 1.62 V
for under 1 ns at ff, 1.575 V, -20 C, and stays under 1.6 V at tt and at
ss, 1.575 V, -20 C. These figures come from copies of the startup and
wake testbenches of commit 3532b5f that also save the quad's collectors
and emitters, on the extracted core. The quad's base bias is still
settling while the doubler already drives it. The excess stands in the
pending list (*Quad VCE over 1.6 V after a supply ramp with the input
driven*).

Some of the rows need a word on how they are read. main compares the
third harmonic's power at the load with the strongest of the first,
second, fourth and fifth. The start-up error is the largest deviation of a
period mean from its reference, from 20 ns after the ramp has ended, over
the core, the bias outputs, the followers' sinks, the doubler's replica,
the quad's tail and the output buffer's tails. The ramp is run with the
input on, against a driven run from the on-state, and with the input
absent, against the DC operating point and with the doubler pair's
current added. The quiet figure is the early swing over the late swing,
in dB, of the ringing after 1 mA kicks of 40 ps into the quad's collectors
(common and differential), the primary and the output. The window figure
is the largest move of a chain figure between two windows of the same
run. It counts cg, main and power, and a rejection only within 10 dB of
its limit.

4.2 Drawn cells
---------------

The doubler and the quad each have a separate sign-off configuration,
which requires zero DRC errors, an LVS match and a row on the block alone.
Their areas and their block rows from their sign-off in the CI run of
commit 3532b5f (extracted layouts, 9 GHz input) are listed in the
following table. The
doubler's block testbench is loaded by the drawn quad.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 34 12 8 8 8 6

   * - Cell
     - Area (um2)
     - Row
     - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - doubler
     - 4275
     - i2f
     - Peak 2f current into the transformer primary, 0 dBm input
     - at least 2.7
     - 5.75
     - 6.93
     - 7.59
     - mA
   * - quad
     - 5221
     - quad_third
     - Third harmonic at the quad's collectors, differential peak, 3 mA
       peak 2f drive
     - at least 0.13
     - 0.252
     - 0.277
     - 0.280
     - V

5 Curves
========

The curves against input frequency and drive come from the record of
``make sweep`` (*Model records*, section 1). It runs the model bench at
tt, slow_cold and fast_hot from 8.0 to 10.0 GHz in 9 points and from -6 to
+6 dBm, and the chain on transistors (extracted core) at 8.5, 9.0 and
9.5 GHz beside it. The model is drawn as lines and the transistor points as
markers. The spectrum, start-up and mismatch curves come from runs of
``make datasheet`` at tt on the extracted core. The bottom line of each
curve names the run that made it and its commit.

5.1 Conversion gain against input frequency
-------------------------------------------

Conversion gain at 0 dBm input over 8.0 to 10.0 GHz at the three corners.
The specified band is shaded and the cg row's limit is dashed.

.. image:: plots/cg_vs_fin.png
   :alt: Conversion gain against input frequency at tt, slow_cold and fast_hot

5.2 Harmonic rejection against input frequency
----------------------------------------------

HRR1 (left) and HRR2 (right) at 0 dBm input over 8.0 to 10.0 GHz at the
three corners, with the band shaded and each row's limit dashed.

.. image:: plots/hrr_vs_fin.png
   :alt: HRR1 and HRR2 against input frequency at tt, slow_cold and fast_hot

5.3 Conversion gain against drive
---------------------------------

Conversion gain at 9 GHz input against the available differential input
power from -6 to +6 dBm at the three corners, with the cg row's limit
dashed.

.. image:: plots/cg_vs_drive.png
   :alt: Conversion gain against input drive at 9 GHz

5.4 Output spectrum
-------------------

Power of the first to fifth harmonics into the 100 ohm load at tt, with
9 GHz input at 0 dBm, from one chain run. The 3f line is drawn in red and
each line carries its level in dBm.

.. image:: plots/spectrum.png
   :alt: Output spectrum at tt, 9 GHz input, 0 dBm

5.5 Start-up
------------

Every current that the startup row reads, as its mean over each input
period in percent of its final value, after the 10 ns supply ramp at tt.
The left plot has the input on and the right plot has it absent. The
region from 30 ns, where the row judges the currents, is shaded, and
95 and 105 percent are dashed.

.. image:: plots/startup.png
   :alt: Block currents after a 10 ns supply ramp at tt, input on and absent

5.6 HRR1 under mismatch
-----------------------

HRR1 of the 20 fixed-seed mismatch samples at tt and 9 GHz input, against
the figure with no mismatch and the hrr1_mismatch row's limit. The row's
worst sample lies at 9.5 GHz (section 4.1), which this plot does not show.

.. image:: plots/hrr1_mismatch.png
   :alt: HRR1 of 20 mismatch samples at tt and 9 GHz

5.7 Drawn core
--------------

The doubler (left) and the quad (right) as drawn, rendered by
``make picture`` from the GDS that ``make layout`` writes at commit
3484a84. The large squares are MIM capacitors. The doubler covers
4275 um2 and the quad 5221 um2. The transformer, the coils and the other
three blocks are not drawn.

.. image:: core_layout.png
   :alt: Layout of the doubler and the quad

6 Supply power
==============

The supply current of each block at 9 GHz input at 0 dBm is listed in the
following table, from the file supply.csv of the model bench in the
CI run of commit 3532b5f. Each current is read at the block's vcc
pin in the model's front run, the quad's together with its load coils. The
output buffer idles in that run, but its tails are fixed sinks, so its mean
current is the driven one. The total is that run's supply, which is
0.4 mW above the chain's power row (47.49 mW) at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 38 12 12 12 12

   * - Block
     - Contents
     - tt (mA)
     - tt (mW)
     - slow_cold (mW)
     - fast_hot (mW)
   * - bias
     - PTAT core, reference diode, output mirror and start-up
     - 1.26
     - 1.88
     - 1.37
     - 2.40
   * - inbuf
     - terminations, followers and their sinks
     - 6.52
     - 9.78
     - 6.88
     - 12.81
   * - doubler
     - push-push pair, replica and primary feed
     - 4.72
     - 7.08
     - 6.10
     - 7.80
   * - quad
     - quad, base bias, tail and load coils
     - 4.22
     - 6.33
     - 4.52
     - 8.22
   * - outbuf
     - output pair, tails, base bias and load-coil feed
     - 15.23
     - 22.85
     - 16.05
     - 30.28
   * - total
     - whole tripler, input driven
     - 31.94
     - 47.91
     - 34.91
     - 61.51

The bias block's figure includes the reference currents that it delivers
to the other blocks' mirrors. The power row is set at tt only. In the same
sign-off run the chain drew 34.60 to 34.67 mW at slow_cold and 61.06 to
61.77 mW at fast_hot over the band.

7 Additive noise
================

The additive noise floor near 3f is an estimate. ngspice has no periodic
noise analysis, and its devices are silent in a transient run, so the
noise of the driven chain cannot be simulated directly. The model bench
instead runs .noise at each block's bias point with the input idle, at
the output near 3f, at the current into the primary near 2f (across a
noiseless sense resistor) and at the doubler's input near f. It refers
each density to the output through the model's gains at 9 GHz, and divides
the sum by the 3f carrier at the load. The output section is referred
through the output buffer's large-signal gain over its small-signal gain,
because the buffer limits. Noise that the switching quad folds from other
harmonics is not part of the estimate.

The estimate from the CI run of commit 3532b5f is listed in the
following table, with the share of each path.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 14 12

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Additive output noise floor near 3f, relative to the 3f carrier
     - -150.7
     - -149.6
     - -151.2
     - dBc/Hz
   * - from the output section (quad load, output buffer) at 3f
     - -152.6
     - -151.2
     - -153.3
     - dBc/Hz
   * - from the doubler's current into the primary near 2f
     - -158.5
     - -157.6
     - -159.2
     - dBc/Hz
   * - from the doubler's input near f
     - -158.0
     - -158.1
     - -157.8
     - dBc/Hz

The rppd resistors make 6.6 to 7.3 percent of the output section's noise at
every corner, so the kit's resistor model is noisy in .noise, which the
bench requires.

8 Crossings
===========

CI runs the chain at the crossing corners of section 3.2 and at
slow_cold on the extracted core (*Crossing runs of the tripler*,
sections 3 and 4), and holds the chain's rows there. The worst chain
figures of the crossings configuration in the CI run of commit 3532b5f
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 36 14

   * - Row
     - Worst
     - Unit
     - Corner and input
     - Status
   * - cg
     - -5.39
     - dB
     - slow_hot_low, 9.5 GHz
     - met
   * - cg_margin
     - -5.39
     - dB
     - slow_hot_low, 9.5 GHz
     - unmet, pending
   * - hrr1
     - 34.27
     - dBc
     - fast_cold_high, 8.5 GHz
     - met
   * - hrr2
     - 75.79
     - dBc
     - slow_hot_low, 9.5 GHz
     - met
   * - lead
     - 21.39
     - dB
     - fast_cold_high, 8.5 GHz
     - met
   * - vce_max
     - 1.557
     - V
     - fast_cold_high, 9.5 GHz
     - met
   * - vbc_max
     - 0.672
     - V
     - fast_cold_high, 9.5 GHz
     - missed at every corner but slow_hot_low
   * - window
     - 0.043
     - dB
     - fast_cold_high, 8.5 GHz
     - met

The rows and limits are those of the chain in section 4.1, and lead is
the figure of the row main. The conversion gain has its smallest margin
at slow_hot_low (ss, 1.425 V, 85 C), 0.6 dB from the cg row, where the
bias core, flat with temperature, leaves every block about 27 percent
low. Supply power in the same run ranges from 31.27 mW (slow_hot_low) to
61.77 mW (fast_cold_high). The bias ramp and the quiet testbench have no
row in the crossings and run only in ``make crossings``: in its run of
commit 3484a84 the bias ramp's error was at most 0.00036 percent
(fast_hot_low), and every kick of the quiet testbench decayed by at least
88.19 dB (slow_cold).

9 Known limits
==============

9.1 Misses
----------

The tripler is not signed off. The verdict of its sign-off configuration
is open, because of the misses and the parts not built that are listed in
the following table, each carried in the pending list. The figures are
from the CI run of commit 3532b5f, but for the quad's VCE during a
supply ramp or a wake, which comes from the copies of section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Item
     - Figure
     - Reason
   * - vbc_max, in the tripler's configuration and the crossings
     - 0.672 V against at most 0.3 V (fast_hot with -20 C, 9.5 GHz; 0.672 V
       at fast_cold_high in the crossings)
     - The output pair and the doubler pair exceed the row; the bias
       core's bipolar mirror, which also did, left with the earlier core.
       The output pair is an inverting stage, so its base and collector
       swings add across B-C, and at fast_hot its VCE and forward B-C
       together need more than 1.9 V. No bias point there meets both the
       VCE rating and 0.3 V. The doubler pair's collector swing meets the
       top of its base swing. Degenerating the pair or cutting it to Nx = 2
       brings the doubler to 0.27 V, but costs 0.7 to 1.4 dB of conversion
       gain, which the extracted core and the passives crossing need, and
       was not kept. The three recorded attempts are in *Forward B-C bias
       in the doubler, the output buffer and the bias core*.
   * - bias_line, in the tripler's configuration
     - 21.62 percent against at most 3 percent (fast_hot; 16.82 at
       slow_cold, 20.15 at tt)
     - Out of reach after three recorded attempts. The landed core's
       current follows the supply (*Bias core follows the supply, not
       temperature*). Three rebuilt cores met the row, and each lost a
       row that the landed core holds: wake and start-up at slow_cold,
       power_mismatch and startup_slow, and wake at slow_cold (43.4
       percent).
   * - bias_ptat, in the tripler's configuration
     - 0.98 against at least 1.25 (slow_cold; 0.99 at tt, 1.00 at
       fast_hot)
     - Out of reach after three recorded attempts, with bias_line. The
       landed core's current is flat with temperature. The rebuilt cores
       gave 1.41 to 1.42.
   * - cg_margin, in the crossings
     - -5.39 dB against at least -4.5 dB (slow_hot_low, 9.5 GHz; -4.78 dB
       at 8.5 GHz)
     - The bias core, flat with temperature, leaves every block about 27
       percent low at the slow and hot crossing (*Bias current flat with
       temperature at the slow corner*). The third rebuilt core gave
       -3.19 dB there but was not landed (bias_line).
   * - quad and doubler VCE during a supply ramp or a wake, input driven
     - 1.79 V on the quad against the kit's 1.6 V (ff, 1.575 V, -20 C;
       1.65 V at tt); the doubler pair exceeds 1.6 V there too, by more
       than the quad at the fast corners
     - vce_max judges steady operation. After a 10 ns supply ramp the
       quad's collectors swing fully while its base bias and emitters are
       still low, for 1.7 to 4.2 ns (*Quad VCE over 1.6 V after a supply
       ramp with the input driven*). The boost into ibuf drives the
       followers fully while the doubler runs boosted. Not mended.
   * - parts not built
     - \-
     - The quadrature output (lophase, the Q doubler and quad, the bench
       chain_iq and its planted fault), and the drawn layouts of the bias
       block, the input buffer and the output buffer.
   * - fault trap_coil_short
     - not caught by flatness
     - Since the quad tank was widened to a loaded Q near 3, no coil slip
       tried moves the model's flatness past 4 dB (both trap coils at
       0.25 nH gave 3.13 dB at fast_hot). See *Model fault first planted
       too mild*.
   * - fault no_startup_device
     - not caught by startup
     - The bias core starts without its start-up device, by displacement
       current in the 10 ns ramp and by the models' junction leakage in a
       quasi-static ramp. No row can catch it without making the core less
       able to start (*Bias core starts without its start-up device*). The
       fault slow_doubler_bias shows that the startup row catches a slow
       bias path.

These planted faults are caught on the extracted core: secondary_in_phase
by cg (CG -68.5 dB at tt in the CI run of commit 3a0533f) and
slow_doubler_bias by startup. trap_coil_short is no longer caught by the
model's flatness row since the quad tank was widened (section 9.1), and
trap_coil_decimal, both trap coils entered as 0.04 nH, moves the model's
flatness at tt to 15.96 dB and is caught by that row (model run on a
patched copy of commit 0808f2a). The fault outbuf_string_always_on is
caught by pd_current, and quad_collector_swap by LVS in the quad's
configuration.

9.2 Limits of the models
------------------------

The coils and the transformer are lumped models with Q = 10 at the
frequency each part works at, with loss as a series resistance and 10 fF
from each winding end to ground. They stand for top-metal spirals that are
not drawn, and have no electromagnetic model.

Extraction is of capacitance only. The wiring of the doubler and the quad
adds no resistance or inductance in any run.

Three of the five cells (bias, inbuf, outbuf) are schematics, and the
wiring between blocks is an estimate of 5 to 20 fF a net. The quad's tank
is steep, about 1.5 dB of conversion gain at a band edge for 0.4 um on the
side of its 32 fF capacitor, so the drawn output stage, top level and
spirals will move it and will need the same retune (*Quad tank detuned by
the extracted wiring*).

Mismatch is run at tt only, with 20 samples of one seed. Supply power is
specified at tt only (section 6).

The model takes the quad's output as the short-circuit current with its
collectors held at their operating levels, and applies the load through
its small-signal transimpedance at the operating point. It agrees with
the chain on transistors within 0.32 dB of conversion gain at 8.5, 9.0 and
9.5 GHz at every corner, and within 0.6 dB of HRR2 over the imbalance
record (*Model records*). The noise estimate leaves out
the noise that the switching quad folds from other harmonics
(section 7).

9.3 No logic
------------

The IP has no logic that acts during a run. It has no registers, no
control inputs and no timing arcs, so there is no logic testbench, no
Icarus test and no OpenROAD flow, and signoff's logic, Liberty and arc
checks report not applicable.
