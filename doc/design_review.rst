=============
Design review
=============

The plan of pa_unit went, with the requirements and nothing else, to three
reviewers who had no part in writing it. Each of them worked concrete cases
with short ngspice runs on the kit models and reported every fault together
with a case that breaks it. The plan was corrected after the review, and no
limit of the specification was changed.

First review
============

The device figures of the first design review of the plan come from the
reviewers' short ngspice runs on the kit models, with a voltage-driven base,
ideal traps, no bias network and no layout. They are therefore optimistic
bounds.

Only the RF core of pa_unit is built today. It passes DRC, LVS and extraction
under ``signoff run signoff/pa_unit.toml``, and its bias pins VB1 and VB2 are
driven from ideal sources in the testbenches until the bias issue. A cover that
is not built yet is named with the issue of the plan's order of work that will
bring it (the load-pull and small-signal issue, the theory issue, the
trajectory and sizing issue, the bias issue, or the fault and mismatch issue)
and, where there is one, with the open row in ``signoff/pending`` that tracks
it.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Cover
   * - DR-1
     - critical
     - At slow_hot, 15 dBm takes 0.27 to 0.62 mA of DC base current in Q1
       (0.34 mA at peak efficiency with 48 emitters), but a reference mirror
       on VDD passes only its own current, which the bias_power row limits to
       92.6 uA. With 80 uA into an Nx = 1 reference and a 500 ohm ballast, the
       Q1 base fell from 0.73 V to 0.04 V under drive and the output stopped
       near 6 dBm.
     - Q1's base is fed through a ballast by an HBT emitter follower on VCC,
       which delivers base current as the drive demands it. Q2's base is fed
       by a class-AB buffer on VCC. The reference carries microamp branches
       only.
     - The loadpull bench prints the droop of both base nodes at 3 dB
       compression. Not built yet (load-pull and small-signal issue for the
       bench, bias issue for the follower and buffer). The core already takes
       Q1's bias from VB1 through an rppd ballast of about 200 ohm.
   * - DR-2
     - critical
     - A sleep switch that drops 5 mV at 0.34 mA must be 200 um of thin-oxide
       PMOS or 1500 um of thick-oxide PMOS, which leak 640 nA or 19 nA at
       leaky_hot against the 10 nA row. Clamping Q2's base while its VCC
       source stays on also shorts that source.
     - Sleep opens only the microamp branches, through narrow switches, and
       pulls the inputs of the follower and the buffer low. RF base current
       passes through no MOS switch, and every device with VCC across it is
       thick-oxide.
     - The power bench at leaky_hot, and a leakage table of every device that
       has a supply across it in sleep. Not built yet (bias issue,
       ``pa_unit:spec:sleep_current``).
   * - DR-3
     - critical
     - 14 dB of gain takes about 2.7 mA of quiescent current at typical and
       4.0 mA at slow_hot. With one emitter in the reference and 24 in Q1,
       the reference alone draws at least 167 uA (180 uW), and the total comes
       to 145 uW at typical and 223 uW at slow_hot.
     - A reference of about 15 uA with a Delta-Vbe ratio near 250, set by a
       resistor in the reference emitter, and a power table per corner in the
       plan.
     - The bias_power row with 10 mismatch samples at every corner. Not built
       yet (power bench in the bias issue, samples in the fault and mismatch
       issue, ``pa_unit:spec:bias_power``).
   * - DR-4
     - critical
     - The quoted 43 to 47 % at 18 to 19 dBm into 33 to 45 ohm needs a
       fundamental swing of 2.0 to 2.7 V at VCC = 2.5 V, which only harmonic
       voltage allows, and the bench shorts 2 f0 and 3 f0. On that bench 24
       emitters per device gave 36 % at typical and 31 % at slow_hot at the
       worse peak-power load, because rcx + rci of the two stacked devices
       sets the knee. 48 emitters gave 47 % and 42 %, and 38 % at the back-off
       load at slow_hot.
     - The first cut has 48 emitters per device, sized from a cascode I-V at
       the peak current per emitter. The core is load-pulled on the schematic
       and on the extracted netlist, and resized if a row falls short, before
       the bias circuits are built on it.
     - The design inputs in ``cells/pa_unit.toml`` already place six npn13G2
       with Nx = 8 in each of Q1 and Q2, and ``test_default_design_loads``
       checks the count of 48. The load-pull at three corners is not built
       yet (load-pull and small-signal issue,
       ``pa_unit:spec:peak_efficiency``).
   * - DR-5
     - critical
     - The plain cascode with self-heating simulates at 0.28 s per ns, and a
       drive step settles in about five thermal time constants (rth cth =
       5.4 ns), twice as long with a 10 ns bias node. One 20-step transient
       then takes 150 to 280 s before extraction, and nine transients per run
       plus nine for each fault on a load-pull row come to 34 to 63 minutes
       on two busy cores before DRC, LVS, small-signal and power runs.
     - One transient on the core is timed, plain and extracted. Each hold is
       set from the measured time constants, the staircase is coarse and
       refined near compression, every load is its own deck, and each fault
       points at the cheapest row it is shown to fail.
     - The timed transient and the CI time of every landing. Not built yet
       (load-pull and small-signal issue, ``release1:loadpull:corners``).
   * - DR-6
     - major
     - A Q = 30 series trap that shorts 2 f0 to 2 ohm adds +11.1 mS at f0 and
       the 3 f0 trap adds +6.2 mS, so the back-off load reads 10 + j17.4 mS
       (power factor 0.50) and a cell that gives 50 % reads about 25 %.
       Collector wiring missing from B_dev adds 1.76 mS per 10 fF.
     - The tool computes the load network from its whole admittance at f0.
       The cell's output admittance comes from an AC run of the extracted
       netlist at typical and is held fixed over the corners.
     - A test that runs AC on the load network alone and requires the target
       within 1 % at every load point. Not built yet (trajectory and sizing
       issue, ``release1:sizing:trajectory``).
   * - DR-7
     - major
     - At typical with 2.7 mA and a 2 pF bypass, 30 pH in series with the
       bypass makes the real part of the output impedance negative from
       27.5 GHz upward (down to -8 ohm), and 60 pH gives -11.6 ohm at 28 GHz.
       A 2 pF bypass also fails at the bcs cap corner (1.8 pF, 3.16 ohm).
     - The bypass is at least 2.2 pF with a few ohms of damping in series. A
       project bench inserts the estimated connection inductances, and twice
       them, into the schematic netlist and requires mu > 1 and a positive
       output resistance from 1 GHz to 100 GHz at the three RF corners.
     - The core already has a 39 um x 39 um cmim bypass (about 2.28 pF) with an
       rsil of about 3 ohm in series, and the design-input loader refuses a
       bypass under 2.2 pF (pytest case "bypass just under 2.2 pF"). The
       stability bench with inductance, which fails CI, is not built yet
       (load-pull and small-signal issue, ``release1:loadpull:corners``).
   * - DR-8
     - major
     - Q2's base current is +12.2 uA quiescent at slow_hot and -0.75 uA at
       fast_cold, and +0.67 mA and -0.30 mA at 3 dB compression. A divider
       that holds 50 mV needs about 75 ohm and 16.8 mW, and a single follower
       cannot sink at fast_cold.
     - Q2's base is driven by a class-AB buffer with a few microamps of
       standing current. Its sag at +0.67 mA and -0.30 mA is simulated with
       the bypass in place.
     - The base-node droop of DR-1 and the compression_point row at
       slow_hot. Not built yet (bias issue,
       ``pa_unit:spec:compression_point``).
   * - DR-9
     - major
     - Reset left sleep high with code 3'b100, although every sleep frame
       sets 3'b000 first. Sleep current was read only after a sleep frame, and
       the first wake after reset switched the bias of every cell on in one
       clock.
     - Reset leaves the cell asleep with code 3'b000, and the power bench also
       reads the supply currents right after reset.
     - The RTL testbench (reset, then wake) and both sleep readings of the
       power bench. Not built yet (bias issue, ``release1:rtl:cosim`` and
       ``pa_unit:spec:sleep_current``).
   * - DR-10
     - major
     - Halving 48 emitters to 24 fails peak_efficiency by 4 to 9 points at
       every corner, but fails compression_point only at slow_hot.
     - ``emitter_halved`` must fail ``spec:peak_efficiency``, unless a cheaper
       row is shown to fail at every corner.
     - The fault entry itself. Not built yet (fault and mismatch issue,
       ``release1:fault:emitter_halved``).
   * - DR-11
     - minor
     - The text copy of the outphasing PA dissertation (section 4.2) prints
       Eq. 4.2 as ``Z_A = R_L(Qt^2 - jQt^2)`` where the parallel combination
       gives ``R_L(Qt^2 - jQt)``. The printed form takes the ratio form of
       Eq. 4.5 to -1.40 dB instead of -0.97 dB.
     - The code uses ``R_L(Qt^2 - jQt)``. Tests hold 1/Z_A against Eq. 4.1
       and the ratio form of the AM-AM against its closed form, and the
       reference index lists the defect.
     - The reference index lists the defect. The two tests are not built yet
       (theory issue, ``release1:theory:chireix``).

Second review
=============

A second review of the plan found six cases by reading the plan and the
specification, with nothing simulated. Each row gives the fix we adopted.
Cases 1, 3, 5 and 6 held on reading the plan and were not simulated, because
the parts they concern are not built. Cases 2 and 4 were each run on the
drawn core in a short ngspice deck, ``make review``, and both held.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 14 32 28 20

   * - Case
     - Plan section
     - Case
     - Fix adopted
     - Status
   * - 1
     - Register
     - The register has no shift enable, so the two sequencing clocks are
       counted as frame bits and spoil the next frame. With a free-running
       clock almost every frame is ignored, and with a stopped clock sleep
       never rises.
     - A shift-enable input is added, and bits are shifted and counted only
       while it is high.
     - Not built yet (register with d_cosim, bias issue). The rule is
       carried by ``release1:rtl:power_down:shift_enable``.
   * - 2
     - The cell (bias reference) and the power budget
     - The follower input sits two base-emitter voltages above ground, about
       1.4 V at 85 C, which is above VDD = 1.08 V at slow_hot, so the
       reference cannot run from VDD. On VCC the 15 uA branch costs 36 uW and
       the budget becomes 106 uW before mismatch.
     - The branch is booked on VCC and cut to about 8 uA with a higher current
       ratio. Any PMOS sleep switch on VCC is driven from a gate at VCC level.
     - Held in a run. Not built yet (bias reference and power bench, bias
       issue). The rule is carried by ``pa_unit:spec:bias_power``.

       ``make review``, ``benches/review/follower_headroom.sp``: with Q1 at
       4.0 mA at slow_hot the follower input sits at 1.415 V, 0.34 V above
       VDD. At typical (2.7 mA) it sits at 1.484 V, 0.28 V above VDD.
   * - 3
     - Specification (bias_power row) and benches
     - The default bias code is not defined, so the power rows and the RF rows
       can pass at different codes.
     - The design inputs hold one default operating code, separate from the
       reset code, and all three benches use it at every corner and sample.
     - Not built yet (power bench and bias DAC, bias issue). The rule is
       carried by ``pa_unit:spec:bias_power``.
   * - 4
     - The cell (sleep) and the power bench
     - Sleep leaves Q1's base floating. Its collector current then decays only
       as beta x C x Vt / t (about 9 uA after 1 us, under 10 nA only after
       about 1 ms) and flows in RF_OUT, which the power bench was not to read.
     - In sleep a narrow thick-oxide NMOS pulls the bias side of Q1's ballast
       to ground, and both sleep readings include RF_OUT.
     - Held in a run, with larger currents than the case gives. Not built
       yet (sleep switches and power bench, bias issue). The rule is carried
       by ``pa_unit:spec:sleep_current``.

       ``make review``, ``benches/review/sleep_decay.sp``: from 2.7 mA at
       typical, I(RF_OUT) is 30 uA after 1 us, 2.7 uA after 10 us, 0.22 uA
       after 100 us and 14 nA after 1 ms, and falls under 10 nA after 1.3 ms
       (3.3 ms at leaky_hot). The current gain is 440 to 660 and the base
       node holds 1.64 pF, mostly the input DC block.
   * - 5
     - Load-pull bench
     - Compression is counted from no stated reference gain, although the
       gain of the class-AB cell expands before it compresses.
     - Compression counts from the highest gain at any lower drive step, small
       signal included. The rule applies to OP1dB, both efficiency rows,
       saturated power and AM-PM.
     - Not built yet (loadpull bench, load-pull and small-signal issue). The
       rule is carried by ``pa_unit:spec:compression_point``.
   * - 6
     - Stability with inductance
     - The check with inductance runs only at rest (about 4 mA) and not at
       the current under drive (about 56 mA at 18 dBm).
     - The check is repeated at several DC currents up to the current at 3 dB
       compression, and one load-pull transient per RF corner runs with the
       inductances inserted.
     - Not built yet (stability bench with inductance, load-pull and
       small-signal issue). The rule is carried by
       ``release1:loadpull:corners:stability_under_drive``.

Two facts came out of the same runs that the plan does not state:

* Q2's base current at rest is negative at typical (-3.2 uA) and at
  leaky_hot (-12.1 uA), and +6.6 uA at slow_hot, with the cascode base held
  at 1.5 V and Q1 at the quiescent current of each corner
  (``benches/review/follower_headroom.sp``). The cascode base buffer must
  therefore sink current at rest, and not only at fast_cold as DR-8 gives it.
* Left floating in sleep, Q1's base settles where the collector leaks
  3.2 nA at leaky_hot (``benches/review/sleep_decay.sp``), a third of the
  sleep row, where the plan counts about 0.1 nA for all twelve HBTs with the
  base at 0 V. The deck lowers gmin to 1e-15 S, because the default of
  1e-12 S across the floating base junctions raised that floor in a trial
  run. The power bench must set gmin the same way.
