======================================
pa_unit: design rules and their status
======================================

The design as built
===================

pa_unit is a cascode of seven npn13G2 (Nx = 8) in each of Q1 and Q2, 56
emitters per device, each Q1 on a mid node of its own row shared with the Q2
above it. Q2's base is held at RF by a 39 um x 39 um cmim (about 2.29 pF)
behind a 5 um x 1 um rsil of about 3 ohm. RF_IN reaches Q1's base through a
30 um x 30 um cmim, and VB1 through a 2 um x 1.3 um rppd ballast of about
200 ohm. All sizes are in ``cells/pa_unit.toml``, from which ``anole build
pa_unit`` renders the netlist and draws the layout.

The core passes DRC, LVS and extraction in ``signoff run
signoff/pa_unit.toml``, whose verdict is SIGNOFF OPEN: gain, back-off
efficiency, bias power and sleep current stand in ``signoff/pending``. It
passes the project's current-density and electrothermal checks. The bias
network, the sleep switches and the register are not built. The benches drive
VB1 and VB2 from ideal stand-ins, with Q1 at 9 mA at every corner and VB2 at
1.5 V. ``doc/characterisation.md`` holds the measured figures, and those of
the earlier cuts (eight devices at 11 mA and 1.4 V, and the first cut of six
devices at 7.6 mA and 1.5 V) at its end.

Where the rules come from
=========================

We hold the design to the rules below. They answer the faults that two
reviews of the design found before layout. The first review worked each case
in short ngspice runs on the kit models, with a voltage-driven base, ideal
traps, no bias network and no layout, so its device figures are optimistic
bounds. The second found its cases by reading the design and the
specification, and we run two of them again in the short decks of
``make review``. No limit of the specification changed as a result of either
review.

Rules from the first review
===========================

.. list-table:: Rules DR-1 to DR-11
   :header-rows: 1
   :widths: 6 30 32 32

   * - Rule
     - What the design does
     - The case that breaks the alternative
     - Where it stands
   * - DR-1
     - An HBT emitter follower on VCC feeds Q1's base through the ballast and
       supplies base current as the drive demands. A class-AB buffer on VCC
       feeds Q2's base. The reference carries microamp branches only.
     - At slow_hot, 15 dBm takes 0.27 to 0.62 mA of Q1 base current. A
       mirror on VDD passes only its own current, at most 92.6 uA, and Q1's
       base fell from 0.73 V to 0.04 V under drive.
     - The ballast is built. At 3 dB compression the load-pull reads 472 uA of
       Q1 base current and 98.9 mV of droop at slow_hot in its first runs
       (544 uA and 114.4 mV after the repairs of its measurement code).
       Follower and buffer are not built.
   * - DR-2
     - Sleep opens only the microamp branches, through narrow switches, and
       pulls the inputs of the follower and the buffer low. No RF base
       current passes a MOS switch. Every device with VCC across it is
       thick-oxide.
     - A switch that drops 5 mV at 0.34 mA is 200 um of thin-oxide PMOS
       (640 nA at leaky_hot) or 1500 um of thick-oxide PMOS (19 nA),
       against the 10 nA sleep row.
     - Not built. ``pa_unit:spec:sleep_current``.
   * - DR-3
     - The reference runs at about 15 uA, with a Delta-Vbe ratio set by a
       resistor in the reference emitter, and the power is booked per corner.
     - 14 dB of gain took 2.7 mA at typical and 4.0 mA at slow_hot. With one
       emitter in the reference against 24 in Q1, the reference alone draws
       at least 167 uA (180 uW).
     - Not built. The core now runs at 7.6 mA, and the ratio follows from
       that current. ``pa_unit:spec:bias_power``.
   * - DR-4
     - Each device has enough emitters that rcx + rci of the stacked pair do
       not set the knee at the peak current. The core is load-pulled on the
       schematic and the extracted netlist, and resized if a row falls short,
       before the bias circuits are built on it.
     - On a bench with ideal traps, 24 emitters per device gave 36 % at
       typical and 31 % at slow_hot. 48 emitters gave 47 % and 42 %.
     - The core is now 56 emitters per device. ``python -m anole.device``
       (``doc/devices.txt``) gives the cascode knee per corner and the load
       line, 34 to 42 emitters per column at 3.5 mA each for 18 dBm. The
       sized cell's sign-off run of 2026-12-21 reads 39.95 % at slow_hot
       against 40 % (``pa_unit:spec:peak_efficiency``).
   * - DR-5
     - Each hold is set from the measured time constants, the staircase is
       coarse and refined near compression, each load is its own deck, and
       each fault points at the cheapest row it fails.
     - With self-heating the cascode simulates at 0.28 s per ns and settles
       in five thermal time constants (5.4 ns). Twenty-step transients at
       every corner and fault came to 34 to 63 minutes.
     - Built for the three load points: ``bench.settle_ns`` (3 ns, set by the
       ring of the cascode feed with the bypass) plus ten periods per step.
       One load-pull run (three transients) took 632 s at slow_hot and 869 s
       at fast_cold on one core of a busy machine at the bench's tolerance of
       1e-5, as ``signoff/pa_unit.toml`` records.
   * - DR-6
     - The load network is computed from its whole admittance at f0, traps
       and feed included, against the cell's output admittance from an AC run
       of the extracted netlist at typical.
     - Q = 30 traps at 2 f0 and 3 f0 add +11.1 mS and +6.2 mS at f0, so the
       back-off load reads 10 + j17.4 mS and a 50 % cell reads about 25 %.
     - Built in ``anole benches``, for the rows' three load points and for
       every trajectory point at both ports (``build/pa_unit/trajectory.inc``).
       ``test_networks_alone_present_their_targets_in_ngspice`` and
       ``test_every_trajectory_network_presents_its_target_in_ngspice``
       require each target within 1 %.
   * - DR-7
     - The bypass is at least 2.2 pF with a few ohms of damping in series. A
       check inserts the estimated connection inductances, and twice them,
       and requires mu > 1 and Re(Zout) > 0 from 1 GHz to 100 GHz at the RF
       corners.
     - 30 pH in series with a 2 pF bypass makes Re(Zout) negative from
       27.5 GHz (down to -8 ohm). 2 pF gives 3.16 ohm at the bcs cap corner.
     - The loader refuses a bypass under 2.2 pF. The check is built and
       fails: ``release1:loadpull:corners:stability_with_inductance``.
   * - DR-8
     - A class-AB buffer with a few microamps of standing current sources and
       sinks Q2's base current. Its sag is simulated with the bypass in place.
     - Q2's base current swings from -0.30 mA to +0.67 mA at 3 dB
       compression. A divider that holds 50 mV against it needs about 75 ohm
       and 16.8 mW.
     - Not built. The load-pull reads -127.7 uA to +318.8 uA at 3 dB
       compression. ``pa_unit:spec:bias_power``.
   * - DR-9
     - Reset leaves the cell asleep with code 3'b000. The power bench reads the
       supply currents right after reset as well as after a sleep frame.
     - Reset left sleep high with code 3'b100, and the first wake after reset
       switched the bias of every cell on in one clock. Sleep current was read
       only after a sleep frame.
     - Not built. ``release1:rtl:cosim``, ``pa_unit:spec:sleep_current``.
   * - DR-10
     - The fault emitter_halved must fail the peak_efficiency row, unless a
       cheaper row is shown to fail at every corner.
     - Halving 48 emitters to 24 fails peak efficiency by 4 to 9 points at
       every corner, and compression only at slow_hot.
     - Not planted. ``release1:fault:emitter_halved``.
   * - DR-11
     - Z_A = R_L (Qt^2 - j Qt), from the parallel combination of section 4.2
       of the outphasing PA dissertation.
     - The text copy prints Eq. 4.2 as R_L (Qt^2 - j Qt^2), which takes the
       ratio form of Eq. 4.5 to -1.40 dB instead of -0.97 dB.
     - Built in ``anole/silc.py``. ``test_misprinted_z_a_would_fail_the_ratio_check``
       holds the printed form to fail.

Rules from the second review
============================

.. list-table:: Cases 1 to 6
   :header-rows: 1
   :widths: 6 16 34 44

   * - Case
     - Part
     - What the design does
     - Where it stands
   * - 1
     - Register
     - A shift-enable input gates shifting and counting, so that the two
       sequencing clocks are not taken as frame bits.
     - Not built. ``release1:rtl:power_down:shift_enable``.
   * - 2
     - Bias reference
     - The reference branch runs from VCC and is booked there, cut to about
       8 uA by a higher current ratio. A PMOS sleep switch on VCC is driven
       from a gate at VCC level.
     - The follower's input sits above VDD at every corner (table below).
       Not built. ``pa_unit:spec:bias_power``.
   * - 3
     - Bias code
     - The design inputs hold one default operating code, apart from the reset
       code, and the RF, power and sleep benches all use it.
     - Not built. ``pa_unit:spec:bias_power``.
   * - 4
     - Sleep
     - In sleep a narrow thick-oxide NMOS pulls the bias side of Q1's ballast
       to ground, and both sleep readings include RF_OUT.
     - A floating base decays far too slowly (table below). Not built.
       ``pa_unit:spec:sleep_current``.
   * - 5
     - Load-pull
     - Compression counts from the highest gain at any lower drive step,
       small signal included, for OP1dB, both efficiency rows, saturated
       power and AM-PM.
     - Built in ``anole.loadpull``.
       ``test_compression_counts_from_highest_lower_gain`` holds it.
   * - 6
     - Stability
     - The check with inductance runs at DC currents up to that at 3 dB
       compression, and one load-pull transient per RF corner carries the
       inductances.
     - The DC currents are built (20 to 90 mA). The transient is
       ``release1:loadpull:corners:stability_under_drive``.

Rules from the review after the first layout
============================================

.. list-table:: Findings R2-1 and R2-4 built so far
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - What the design does
     - The case that breaks the alternative
     - Where it stands
   * - R2-1
     - critical
     - The sizing study maps gain at the worst of ten mismatch samples at
       slow_hot against bias power by the feasibility formula of the
       architecture (section Feasibility on the schematic), Q1's base current
       on VDD through the follower, on the extracted cell.
     - With everything on VCC the bias for 14 dB drew about 130 uW.
     - Built in ``anole.map``. No point of the map reaches 14 dB at slow_hot
       (11.31 dB at best), so gain binds
       (``pa_unit:spec:gain``). The follower, its reference and their
       mismatch are not built.
   * - R2-4
     - major
     - A project check holds the peak V_CB of the cascode device below
       3.8 V, the least BVCBO of the process specification, at every load
       point of the short form and every trajectory point of the long form,
       at every RF corner, read at the gating drive.
     - The probe read 4.05 V. The kit's HBT corners keep the avalanche
       parameters fixed, so no corner shows a part at its least BVCBO, and
       the 3.8 V row of the specification is a stretch row.
     - Built in ``anole.vcb``, run by ``make test`` on the sign-off run and
       by ``make characterise`` on the long form. ``tests/test_vcb.py``
       holds 3.7999, 3.8 and 3.8001 V, the higher of two points in both
       orders and every missing or garbled input. The 64-emitter cell at
       1.4 V read 3.823 V at fast_cold in the short form and up to 3.873 V
       along the trajectory. The sized cell at 1.5 V reads 3.738 V in the
       short form and at most 3.779 V along the trajectory, so the check
       passes and its open item is removed. The inductances are not in the
       load-pull, and the buffer's avalanche variant is not built.

Rules from the review of the stability study
============================================

.. list-table:: Findings ST-1, ST-2, R3-1 to R3-4 built so far, in part for R3-1 and R3-3
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - What the design does
     - The case that breaks the alternative
     - Where it stands
   * - ST-1
     - critical
     - Unconditional stability stays the stretch row. Attempts at it are
       recorded on the extracted cell with the drawn loop inductance and
       weighed against the binding rows, and an element that costs one is not
       placed in the cell.
     - The only attempt to reach mu > 1 at every corner (a 5 ohm + 2 pF leg
       from VB2 and 100 ohm + 1 pF from RF_OUT, 1.010 at fast_cold with the
       inductances) costs 10.87 points of peak efficiency and 1.79 dB of gain
       at slow_hot against the leg alone.
     - The attempts are built (``python -m anole.attempts``,
       ``doc/unconditional_stability.md``) and ``miss:stretch:stability``
       carries the best figure. The terminated check that gates CI is built
       (``python -m anole.terminated``, see ST-2 and R3-2) and fails, so it
       stands in ``release1:loadpull:corners:terminated_stability``.
   * - ST-2
     - major
     - The terminated check feeds VB1 and VB2 through stand-ins of the
       planned follower and buffer: an npn13G2 follower each at its standing
       current plus the pin's DC current, fed from a reference node of two
       junctions at 8 uA, coupled to the pin, while a choke from an ideal
       source holds the pin's DC. The stand-ins' impedances are printed by
       the check and stated in ``doc/characterisation.md``.
     - With VB1 ideal at RF the 200 ohm ballast loads Q1's base and hides the
       feed; with VB1 through a choke the schematic's least mu fell from
       0.58 to 0.13. With the follower's own DC in the loop the fast_cold
       cell at rest held two operating points (11.0 and 15.5 mA at one
       reference voltage), so the pins' DC is held by the choke instead.
     - Built in ``anole.terminated``. The one-port view at VB1 and VB2 prints
       the loop with each stand-in. The bias network itself is not built, so
       the stand-ins follow the architecture's figures, not a circuit.
   * - R3-2
     - major
     - The gate is a kick transient of the whole terminated cell at every RF
       corner, at rest and at the gating drive's DC current, into the mid
       node, RF_OUT and Q1's base in turn, with the inductances at 1x and 2x
       and the three load points. The decay (1000 within 28 periods of f0)
       and its reason stand in the design inputs. The one-port view from
       1 MHz is printed beside it and never passes the cell.
     - One kick at typical at rest misses fast_cold and the cell under drive;
       a sweep from 1 GHz misses a buffer pole near 1 MHz; the one-port test
       holds only when the cell is stable with that port open.
     - Built in ``anole.terminated`` and run by ``make test``.
       ``tests/test_terminated.py`` holds a decay just short of and just past
       the factor, growth, a steady ringing, the worst of two corners in both
       orders, missing and garbled tables, ngspice missing, a planted
       oscillating case (undamped bypass, doubled inductances, back-off load)
       that fails with a negative real part at RF_OUT, a planted damped case
       that passes, and the kick's ringing against the view's crossing at one
       point. The drawn cell fails the gate
       (``release1:loadpull:corners:terminated_stability``). The bias loops'
       own benches and the pair study with the combiner are not built.
   * - R3-1
     - critical
     - The bypass is sized by a study that runs the schematic core with the
       loop inductance swept from 0 to 60 pH and the emitter and output
       estimates inserted, at the three RF corners (``python -m anole.bypass``,
       ``doc/bypass_study.md``). It compares MIM sizes, series damping from 0
       to 12 ohm and an R-C leg beside the MIM by least Re(Zout), least mu and
       gain at f0.
     - Today's 2.29 pF behind 3 ohm holds Re(Zout) > 0 up to 8 pH of loop
       and fails at 10 pH at fast_cold, while the drawn loop is 59.9 pH plus
       14.3 pH of MIM plate. The 14 pH of the feasibility note is not
       enough.
     - The study is built, with the loop swept in 2 pH steps up to 10 pH.
       Within the 2.2 pF minimum of DR-7 no network holds more than 8 pH,
       so today's network is kept and ``bypass.loop_limit_ph = 8`` stands in
       the design inputs. ``python -m anole.loopcheck`` runs in ``make test``
       and compares the drawn loop (path estimate plus the kit's RF MIM plate
       term) with it; ``tests/test_loopcheck.py`` holds a loop just under and
       just over the limit and a missing estimate. It stands OPEN at 74.2 pH
       (``release1:loadpull:corners:bypass_loop``): the MIMs on Q2's base bus
       do not fit between the collector bands of this core.
   * - R3-3
     - major
     - The sizing rule weighs a fixed cascode base and a base that tracks
       temperature between two voltages of the map, with V_CB at fast_cold
       and efficiency at slow_hot read together.
     - The knee moves one for one with the base voltage, so a fixed base
       that takes V_CB under 3.8 V was thought to cost 4 to 8 points of
       efficiency at slow_hot.
     - Built in ``anole.sizing``. On the extracted cell's map a higher base
       lowers V_CB at fast_cold and raises efficiency at slow_hot alike
       (1.5 V: 3.660 to 3.751 V and up to 41.46 %), so the rule's law is a
       fixed 1.5 V, and the cell is drawn at it through override keys
       (``release1:sizing:cell``). V_CB is not read with the inductances in
       place.
   * - R3-4
     - major
     - The gating drive of each corner is the available power at which the
       peak-power load with the lower saturated power reaches 3 dB
       compression, plus the overdrive margin of the design inputs
       (``bench.overdrive_db``, 2 dB). Every staircase reaches it, the
       back-off load's too, and the load-pull reports the peak V_CB of every
       load at or below that drive. Higher steps are printed for information
       only.
     - At fast_cold the back-off load read 3.30 V at its own 3.4 dB
       compression and 3.80 V at 2 dBm, still rising, while the top step
       drew 108 mA, beyond the model's stated validity of 3 mA per emitter.
     - Built in ``anole.loadpull``. ``test_back_off_v_cb_is_read_at_the_gating_drive``,
       ``test_gating_drive_comes_from_the_peak_load_with_less_power`` and
       ``test_staircase_just_short_of_the_gating_drive`` hold it. The sign-off
       run reads 3.86 V at fast_cold at the back-off load, past the least
       BVCBO of 3.8 V (``miss:stretch:collector_base_breakdown``). The
       project's own V_CB gate is not built yet
       (``release1:loadpull:corners:collector_base``).

Rules from the feasibility review
=================================

.. list-table:: Findings F-1 and F-2 built so far
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - What the design does
     - The case that breaks the alternative
     - Where it stands
   * - F-1
     - critical
     - The core is seven npn13G2 of Nx = 8 in each of Q1 and Q2 (56 emitters
       per device), with Q1 at 9 mA and the cascode base at 1.5 V, the choice
       of the sizing rule over the map of the extracted cell. It is drawn
       with bands of stacked metal that carry the gating drive's DC current
       within the limits of the process specification.
     - 48 emitters read 39.2 to 39.3 % peak efficiency at slow_hot on the
       schematic at 7.6 and 9 mA, and 39.30 % on the extracted cell in the
       sign-off run, against 40 %.
     - Built in ``cells/pa_unit.toml`` and ``layout/pa_unit.py``. The
       64-emitter cell at 11 mA and 1.4 V read 36.93 % at slow_hot. The
       sized cell reads 42.98, 39.95 and 44.06 % at typical, slow_hot and
       fast_cold in the sign-off run of 2026-12-21, with the load-pull's
       cascode base fed through 500 ohm at RF as the planned buffer would
       feed it, so the row stands open at slow_hot
       (``pa_unit:spec:peak_efficiency``). The density check (``python -m
       anole.density`` in ``make test``) covers the drawing (0.906).
   * - F-2
     - major
     - The map of the extracted cell reads bias power with the model's
       avalanche and again with Q2 from a copy of the HBT model whose avc1
       is 0, and the sizing rule weighs both against the 100 uW row.
     - At 64 emitters and 11 mA, Q2's base current at slow_hot is +8.0 uA
       with avalanche and +35.4 uA without it, which takes the formula's
       bias power from 86.9 to 156.8 uW.
     - Built in ``anole.map`` and ``anole.sizing`` (``doc/map.json``,
       ``doc/characterisation.md``, map of the extracted cell). No point of
       the map holds 100 uW without avalanche (132.1 uW at best), which
       stands in ``pa_unit:spec:bias_power``. The power bench that reads the
       row is not built.

Short decks
===========

``make review`` runs ``benches/review/follower_headroom.sp`` and
``benches/review/sleep_decay.sp`` on the drawn core. Each run takes its models,
temperature, VDD and VCC from the locked corner, and VB2 and Q1's quiescent
current from the design inputs, through ``anole corner``. The figures below
come from ``make review`` of 2026-12-20 on the design inputs of commit
38df7ba, with Q1 at 7.6 mA and VB2 at 1.5 V.

.. list-table:: Follower input against VDD (case 2)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VDD (V)
     - Follower base (V)
     - Above VDD (V)
     - Q2 base current at rest (uA)
   * - typical
     - 1.20
     - 1.536
     - 0.336
     - -8.1
   * - slow_hot
     - 1.08
     - 1.460
     - 0.380
     - +13.5
   * - leaky_hot
     - 1.32
     - 1.386
     - 0.066
     - -32.6

.. list-table:: RF_OUT current with Q1's base left floating (case 4)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - After 1 us
     - After 10 us
     - After 100 us
     - After 1 ms
     - Under 10 nA after
   * - typical
     - 30.3 uA
     - 2.66 uA
     - 0.217 uA
     - 15.4 nA
     - 1.07 ms
   * - leaky_hot
     - 45.3 uA
     - 4.15 uA
     - 0.375 uA
     - 33.5 nA
     - 2.85 ms

The decay follows beta x C x Vt / t. At typical the deck reads a current gain
of 663 at 1 us and 1.645 pF on the base node, mostly the input DC block. With
Vt = 25.9 mV at 27 C this gives 663 x 1.645 pF x 25.9 mV / 1 us = 28.2 uA,
against 30.3 uA simulated.

Two facts from the same runs bear on the bias network:

* Q2's base current at rest is negative at typical and at leaky_hot, so the
  cascode base buffer must sink current at rest, and not only under drive at
  fast_cold.
* Left floating in sleep, Q1's base settles where the collector leaks 3.24 nA
  at leaky_hot, a third of the sleep row. The deck lowers gmin to 1e-15 S,
  because the default of 1e-12 S across the floating base junctions raised
  that floor in a trial run, and the power bench must do the same.
