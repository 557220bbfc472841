Design review
=============

The plan was reviewed before design work by readers who had no part in it and got only the
requirements and the plan. Each row below is a fault they showed with a failing case, the fix we
took, and the run that covers it. A run marked pending belongs to a part that is not built yet,
and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - DIV counted by logic clocked only by REF: during the search a trial band 2 % fast shows
       2 or 3 DIV edges in 128 REF cycles, and in lock a REF capture of a DIV-clocked count
       reads old or new at random, so LOCKED never rises and LOL chatters
     - high
     - DIV and the prescaler output clock Gray-coded counters of their own, read by REF on its
       falling edge through two flip-flops, and the SDC declares both as clocks
     - ``dravik_edge_counter`` in the logic; bench ``logic``, cold start at the 13 ratios at each
       corner's parameters; the flow and its SDC are pending
   * - WCOMP clocked only after lock while lock needs its sample, so a latch that powers up
       high holds the sequencer forever with no flag
     - high
     - WCOMP is clocked every 16 REF cycles from the release of PRESET, and lock and drift use
       the same samples
     - bench ``logic``, whose comparator latches power up high; bench ``wcomp`` for the cell
   * - Constant-gm bias spreads Icp by about two to one over PVT (1.3 to 1.9 times typical at
       ss and 125 °C), taking bandwidth to 3.6 MHz at ss
     - high
     - IB_CP comes from a V/R leg that forces VPRE across rppd matched to the filter resistor, so
       Icp·R moves only with VDD; the constant-gm core keeps the LDO and WCOMP bias
     - bench ``bias`` prints Icp·R at every corner at -40 and 125 °C; bench ``loop`` prints Icp
       and R at the locked control
   * - Peaking reaches 2.2 to 2.4 dB at ff with C1 50 pF and C2 4 pF, and an LDO at ten times
       crossover takes another 7°
     - high
     - C1 90 pF, C2 5 pF, Icp 9 µA, LDO bandwidth at least 30 MHz, ICP chosen from the measured
       Kvco to hold Icp·Kvco within ±11 %
     - bench ``loop`` prints Icp, R, C1, C2 and Kvco at the locked band; bench ``ldo`` prints
       the regulator's bandwidth and margin; bench ``model`` prints bandwidth and peaking at
       every corner (peaking met, bandwidth pending)
   * - The search gives up on end bands that the window could lock (ss, ratio 12.00, band 31
       at mid-window counts 123 of 128)
     - medium
     - A search that ends on the first or last band counts it again at VLO or VHI, and asserts
       CAL_FAIL only if it still misses
     - bench ``logic``, cases ``end_band_reaching_above_vpre_locks`` and
       ``unreachable_top_ratio_fails_calibration``, and the logic's self-check
   * - Drift window of 0.60 to 0.80 V is 36 % of tuning, so a 10 % drift never crosses a
       threshold
     - medium
     - VLO and VHI at 0.554 and 0.6125 of VDD (about ±6 % of frequency), and one more search
       count picks the nearer bracketing band
     - ladder in ``dravik_bias`` (bench ``bias``); bench ``drift`` at every corner, and the
       planted fault ``nearest_band_swapped`` caught by bench ``logic``
   * - Band-step phase error underestimated: a 5 % step peaks at 0.36 UI at the lowest loop
       gain, and a 6 % step at 0.43 UI
     - high
     - Six band bits, so the largest step is about 3 % at the fast end and 2 % near 562.5 MHz
     - row band_step (bench ``osc``) at every corner at -40 and 125 °C, with a planted fault
       that draws a band-switch weight as the unit
   * - The filter resistor's noise (12.9 nV/√Hz) gives 4.1 ps rms against a 2 ps line
     - low
     - The budget carries 4.1 ps, and the LDO budget gains a noise limit of 7.8 nV/√Hz at VREG
     - bench ``ldo`` prints the regulator noise; row random_jitter pending on the noise estimate
   * - The transistor loop run may not fit 20 minutes (1.4 to 2.3 × 10⁵ time points with about
       400 PSP devices)
     - medium
     - One run serves both lock and the model comparison, from the locked codes and VCTRL with
       REF delayed by 0.1 UI; the first loop is timed against the figure
     - bench ``loop`` prints its wall time, recorded per corner in ``doc/loop_cpu.md``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pump runs during the band search, because neither the PFD nor the pump has an off
       input, and pulls VCTRL 26 to 52 mV off its preset towards the target
     - high
     - ``dravik_pfd`` has a HOLD input, asserted with PRESET, that keeps UP and DN off while DIV
       still runs
     - bench ``cp`` prints the preset error at VLO, VPRE and VHI with REF and DIV at different
       frequencies, held by the project's row preset_hold
   * - ICP is chosen once at start-up, so a die that heats from -40 to 125 °C while locked
       leaves the bandwidth limits
     - high
     - ICP is updated from a characterised table whenever drift tracking moves the band, and
       the bandwidth and peaking rows are evaluated at each temperature extreme with ICP chosen
       at the other
     - superseded by the tracked pump bias (Review of the pump bias that follows the ring's
       gain): ICP holds setting 1 and bench ``logic``, case ``icp_holds_through_band_steps``,
       checks it through every band step; bench ``model`` evaluates the whole ramp
   * - The frequency monitor never flags a stopped output clock, because its handshake never
       returns
     - medium
     - A REF-domain timeout asserts FREQ_ALARM when the handshake has not returned a few
       prescaler periods after the stop; the logic bench gets a stopped-clock case
     - pending: logic bench and ``dravik_presc``
   * - A ratio write while locked (450 to 600 MHz) leaves VREG above VHI with no search and no
       flag
     - high
     - Every accepted RATIO write restarts the band search, as does loss of lock with VREG
       outside the window; the logic bench steps 450 to 600 MHz and back without a reset
     - bench ``logic``, case ``ratio_change_relocks``
   * - The four-stage ring has a common-mode DC state that a start from equal nodes may keep
     - high
     - Latches strong enough to make the common-mode state unstable
     - bench ``osc`` starts the ring from equal nodes with VREG ramping up at every corner at
       -40 and 125 °C, held by the project's row ring_startup
   * - Counting 128 REF cycles at VLO and VHI resolves Kvco to about ±15 %, too coarse to hold
       Icp·Kvco within ±11 %
     - medium
     - Count at VLO and VHI over at least 1024 REF cycles, and have the model rows use the worst
       ICP that the count error allows
     - the logic counts 1024 REF cycles at each level (bench ``logic``, case
       ``gain_check_steps_one_setting``); bench ``model`` runs every setting the count's error
       allows

Review of the regulator gain
----------------------------

The first ring could not pass about 570 MHz at tt (305 MHz at ss and -40 °C) from a 0.70 V supply,
because every stage is self-loaded at that voltage. The regulator was given a fixed gain of 4/3, so
VREG = 4/3 VCTRL (0.887 to 0.980 V at tt), while the pump, its ladder and the drift window stay as
they were. The change was reviewed in the same way as the plan, with loop arithmetic, one ring
transient and the regulator bench at a lighter load.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Window comparators planned on VREG: VREG never falls below 0.887 V while VHI is 0.735 V,
       so the lock condition is never true and drift tracking never runs
     - high
     - Compare the regulator's 3/4 feedback tap (585 Ω, ±1 mV ripple) or VCTRL against VLO and VHI
     - ``dravik_wcomp`` compares VCTRL with VLO and VHI (bench ``wcomp``)
   * - Gain through the regulator is about 1.8 GHz/V, so even the lowest pump setting (7 µA)
       gives Icp·Kvco 1.42 times the design value, and 2.37 GHz/V at the fast spread gives
       3.5 MHz and 2.0 to 2.4 dB
     - high
     - Scale the pump's settings by about 5/9 (4.0 to 6.3 µA), or halve R and double C1 and C2;
       until then the loop bench picks the setting nearest the design Icp·Kvco from the measured
       gain, as the calibration will
     - see repair 1 of the review of the first loop
   * - The regulator bench loads the regulator with 2 mA while the ring draws about 0.42 mA at
       tt; at 0.45 mA the margin at ff and -40 °C falls to 55°, and to 52° at 0.3 mA
     - medium
     - Load the regulator bench with the ring's measured current down to about 0.3 mA and restore
       60° of margin
     - see repair 5 of the review of the first loop
   * - Noise reaches the ring at 1.8 GHz/V from VCTRL and 1.35 GHz/V from VREG, so the jitter
       budget grows from 7.1 to 10.0 ps and the regulator's share needs 5.8 nV/√Hz
     - medium
     - Restate the budget with the measured gain, and lower the resistor and OTA noise (the 5 kΩ,
       180 pF variant gives 8.4 ps)
     - pending: row random_jitter and row ldo_noise
   * - The drift window now spans about ±12.5 % of frequency, not ±6 %, so a 10 % drift from VPRE
       crosses no threshold
     - low
     - The drift bench counts band steps from the measured window; no row fails
     - bench ``drift`` prints the band steps; at ss the ramp takes none (see the review of the
       first loop)

Review of the first loop
------------------------

The first transistor loop locked at tt. Its netlists, benches and CI figures were then read as a
review reads them, with short runs at one corner. The repairs below came from that reading, and
the last rows are faults met while making them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loop gain 1.3 to 2.15 times the design value at the lowest pump setting (7.11 µA at
       1.82 GHz/V at tt, 2.77 GHz/V at ss and -40 °C), giving 3.6 MHz and 3.7 dB at ss
     - high
     - Pump settings of 15, 18, 22 and 27 units of a 41-unit mirror (3.66 to 6.59 µA), picked by
       the gain count difference alone, which holds Icp·R·Kvco/(N + m/4) over the 13 ratios
       (thresholds 188, 230 and 278 in ``model/icp_table.py``)
     - benches ``cp`` and ``bias`` at every corner; bench ``model``, where the same-temperature
       picks give 1.71 to 2.10 MHz and the cross-temperature case is pending (see below);
       ``tests/test_kvco_survey.py``
   * - The Johnson-ring counter leaves 52 of 64 states outside the count at N = 12, so a write
       from 9.xx to 12.00 without a reset can trap DIV near 150 MHz
     - high
     - Counter rebuilt from four TSPC flip-flops; every state at or past N - 1 raises TC, which
       clears the count, and RSTB joins that clear, so the count corrects itself within N cycles
     - ``tests/test_counter_logic.py`` (all 16 states at N = 9 to 12, switch level); divider
       test cases from each state at ss and the ratio writes 9.00 to 12.00 and 10.50 to 12.00
   * - P0 alone drives the output buffer, so the tap spacing errs by 3.05 % of the period at ss
       and 125 °C on the schematic
     - high
     - The output buffer takes PCLK, the tap of the node-2 pair; the osc bench loads the taps
       with the selector, the wires and the output buffer and its spine, as the core does
     - project row tap_spacing (bench ``osc``, every corner at -40 and 125 °C), 1.0 to 1.63 %
       without mismatch
   * - No ring node carries a wire load, and the fastest band has 22 % of margin over 600 MHz;
       bit 0's MIM of 1.14 µm square fails MIM.f
     - medium
     - Floorplan in ``doc/ring_floorplan.md``, 10 fF on each ring node, stages 1.6 times wider,
       MIM unit 1.14 × 1.78 µm with binary weights in area, lighter band switches
     - rows range_low, range_high, band_step and band_overlap (bench ``osc``) at every corner
       at -40 and 125 °C
   * - The regulator bench draws 2 mA where the ring draws 0.2 to 0.8 mA, and the margin falls
       to 52° at 0.3 mA
     - medium
     - The bench loads the regulator with two copies of the ring itself, band 0 at VLO and band
       63 at VHI, read at their own current and admittance
     - rows ldo_bandwidth and ldo_margin (bench ``ldo``) at every corner at -40 and 125 °C
   * - Rows measured away from the core's use: cp_mismatch at one setting, icp_r from a typed
       mirror ratio, window thresholds and the regulator gain typed into benches, the reset
       pulse averaged over UP and DN, ring start-up over 25 ns at one band with VREG already up
     - medium
     - cp_mismatch at every setting at VLO, VPRE and VHI read from the ladder; icp_r from the
       pump's own current and the filter's admittance; thresholds read from the ladder and the
       dropout from the measured gain; the shorter and the longer reset pulse each held; the
       start-up run from the regulator's enable over 100 ns at bands 0 and 63
     - benches ``cp``, ``bias``, ``ldo`` and ``pfd`` at every corner; row ring_startup (bench
       ``osc``) after the regulator's start-up was mended (below)
   * - lock_ppm read over the last 32 cycles while the loop still moves, with no check of a
       slip or of the correction's sign, and no ff figure
     - medium
     - The settling run lasts until the model's residual is under 1 % of the step; the bench
       prints the spread and the drift between the window's halves, and fails on a slip or a
       correction of the wrong sign
     - bench ``loop`` at every corner; ``tests/test_lock_figures.py`` pins the window
   * - Tests that could not fail: test_print_margins asserted nothing, spice.py had no test,
       the loop window was not pinned, the band minimum was tested on a monotone table only
     - medium
     - Margins asserted in each divider case; tests of the run wrapper's error checks; the
       window and non-monotone band tables tested in both orders
     - ``tests/test_divider.py``, ``tests/test_spice.py``, ``tests/test_lock_figures.py``,
       ``tests/test_bands.py``
   * - The README's main command ran 35 minutes and then stopped at its plot in a fresh clone
     - low
     - The Makefile makes ``build/venv`` from the pinned ``requirements.txt``; ``make loop``
       runs the two loop runs at tt in minutes, and the whole loop is ``make loop-full``
     - ``make loop`` and ``make check`` in a fresh clone
   * - The whole transistor loop takes 50 to 58 minutes a corner
     - medium
     - The specification's two runs: a settling run on a ring and divider fitted at the corner,
       and ten reference cycles on transistors started in lock
     - bench ``loop``, 6 to 9 minutes a corner; ``make loop-full`` recorded in
       ``doc/loop_cpu.md``
   * - A pump setting picked at one temperature extreme and run at the other gives 1.03 MHz,
       because one band's gain moves about 1.4 to 1 from -40 to 125 °C
     - high
     - Open. ICP must follow temperature in the model as the logic's estimate at each band step
       does, or the ring's gain must move less
     - bench ``model``; rows bandwidth_low and bandwidth_high pending
   * - ICP after a band step was one setting off on the tt parameter set
     - high
     - The logic estimates the gain at each step from the calibration's counts and the cube of
       the ring's slow-down since then
     - superseded: the band-step estimate left the logic with the fixed setting, and bench
       ``logic``, case ``icp_holds_through_band_steps``, checks that a band step leaves ICP
   * - Half the pump current put the NMOS cascode in triode at 125 °C (5.1 % mismatch at ff)
     - high
     - NMOS mirror widths halved and the lift resistor raised to 31 kΩ
     - row cp_mismatch (bench ``cp``) at ff and 125 °C
   * - The gain spread of 2.17 to 1 leaves the 11 % hold 1.4 % of room
     - medium
     - Settings and thresholds centred on the pump's measured current at tt
     - ``tests/test_kvco_survey.py``; survey to repeat on the extracted ring (pending
       ``icp_table_extracted``)
   * - The drift window spans about ±13 % of frequency at tt and ±16 % at ss and -40 °C, not
       the plan's ±6 %, so the ss ramp takes no band step
     - medium
     - None yet; the window's fractions or the regulator's gain would have to change
     - bench ``drift`` prints band_steps at every corner
   * - The settling run's ring was fitted on the osc circuit, whose taps were loaded unlike the
       core's, so the transistor loop started 1600 ppm off lock at tt
     - low
     - The osc circuit now loads the taps as the core does
     - bench ``loop`` prints both runs' phase errors
   * - The regulator held VREG below 0 V for 40 to 55 ns after EN, so the ring started 51 ns to
       over 100 ns after it; the bias nodes were grounded while disabled and the Miller capacitor
       had to swing 1.5 V
     - high
     - Bias branches kept on while disabled with switches in the tail and the folded branches, a
       start-up pull-down and follower released by the feedback tap, and 1 pF on the bias nodes
     - row ring_startup (bench ``osc``) at every corner at -40 and 125 °C, 39.8 ns at worst (ss,
       -40 °C, band 0); ``scripts/startup_corners.py``
   * - In the core the bias and the regulator share EN, and the bias takes up to 1.35 µs to start
     - medium
     - EN_LDO, a regulator enable of its own in dravik_core, raised by the sequencer when BIAS
       ends, 2.56 µs after EN
     - ``tests/rtl/tb_ctrl.sv`` (unit test ``test_rtl``) checks the order; row ring_startup
       (bench ``osc``) times the regulator's enable with the bias running

Review of the bench costs and the bandwidth rows
------------------------------------------------

CI took 72 minutes and about 400 core-minutes in a clean clone, against 45 minutes and 180
core-minutes, and the model missed both bandwidth rows in the cases calibrated at one temperature
extreme and run at the other. The benches were then read for what each run measures and what it
costs, and the model for how closely it follows the logic. Each bench's cost before and after is
in ``doc/bench_cpu.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bench osc took 1600 to 1780 CPU seconds a corner: three 64-band sweeps at trtol 4 under
       a 50 ps ceiling, a 60-period spacing run and two 100 ns start-up runs at each temperature
     - medium
     - Sweeps planned from probes at VLO and VHI, at trtol 7 and reltol 3e-3 under a ceiling of
       the fastest band's period over 30, checked against trtol 1 under 5 ps; a 48-period
       spacing run under 30 ps; start-up runs of 60 ns, which still show every start that row
       ring_startup's 50 ns allows
     - bench ``osc`` at every corner; ``doc/osc_bench.md``
   * - Row tap_spacing read up to 0.3 % of the period high, a numerical pattern of the 50 ps
       ceiling
     - low
     - Spacing runs under a 30 ps ceiling
     - row tap_spacing (bench ``osc``)
   * - The band-weight fault was caught only by rerunning bench osc at every corner, about 4800
       CPU seconds
     - medium
     - Bench ``bank`` and row band_dnl: the carry DNL of the switched capacitance at all eight
       ring nodes from their admittance at 562.5 MHz, within ±1 step, which keeps band_step's
       6 % for the plan's 3 % step; the fault is aimed at it
     - row band_dnl at every corner, -0.26 to -0.40 steps; the fault reads about ±20 steps
   * - Benches model and drift each swept all 64 bands at three levels and two temperatures,
       1070 to 1530 CPU seconds a corner
     - medium
     - Each measures the entries that its search, gain count and drift tracking read, found from
       its own VPRE sweep; an entry left out is unmeasured and any read of it fails
     - ``tests/test_characterise.py``, ``tests/test_loop_model.py``; benches ``model`` and
       ``drift`` at every corner
   * - The model's search compared frequencies, while the logic compares whole counts, so a
       band within one count of the target could be read on the other side and left unmeasured
     - medium
     - The model bench measures both sides of every comparison within one count
     - ``tests/test_characterise.py``
   * - Bench loop took 920 to 1030 CPU seconds a corner in six 40-period search runs and five
       ring-fit points
     - low
     - Search runs as long as their rises need, only the pair of bands that the search ends
       between, three fit points, and a transistor probe that stops at the first DIV edge
     - bench ``loop`` at every corner; ``doc/loop_bench.md``
   * - Bench cp took about 300 CPU seconds a corner, mostly the preset transient with the
       static pump beside it, and the comparator samples about 1200 at tt
     - low
     - The preset run is bench ``cp_preset`` on its own under a 10 ns ceiling; the comparator
       trips are found by a bisection and two short sweeps in one stopped run
     - benches ``cp``, ``cp_preset`` and ``wcomp``; ``tests/test_wcomp_deck.py``
   * - Row preset_hold allowed 5 mV, while a pump left running during the search pulls VCTRL
       about 3 mV
     - medium
     - The limit is 0.5 mV, under 0.3 % of frequency at the highest band gain; the pump with
       HOLD pulls under 0.002 mV
     - row preset_hold (bench ``cp_preset``) at every corner
   * - The model held the calibration's pump setting through band steps, while the logic
       estimates the gain again at every step
     - medium
     - ``model/gain_estimate.py`` follows the logic's counts and estimate bit for bit
     - ``tests/test_gain_estimate.py`` against the RTL under Icarus; bench ``model``
   * - A setting picked at one extreme and run at the other without a band step gave 1.34 MHz
       at ss and 3.13 MHz at tt, since one band's gain moves about 1.5 to 1 over temperature
     - high
     - The pick corrects half the gain count's departure from 200 counts, with thresholds 176,
       264 and 388, in place of holding Icp·Kvco at the design value
     - rows bandwidth_low and bandwidth_high (bench ``model``) at every corner
   * - The pick no longer holds Icp·Kvco within ±11 % of the design value, as the plan asks
     - plan change
     - Bandwidth over the ratios and both temperature extremes is held instead, which is what
       the ±11 % was for
     - rows bandwidth_low and bandwidth_high
   * - The regulator's fitted gain and pole depend on the span of its step run, since VREG still
       drifts before the step
     - low
     - Open; the run keeps its 25 ns run-in and 35 ns span
     - ``doc/failures/model.md``
   * - With ff devices at 1.14 V, a crossing outside the sign-off corners, the model gives 1.435
       to 3.017 MHz, since the gain counts move past the pick's lowest threshold, whose window is
       two counts wide; with ss devices and bcs passives at 1.14 V it reaches 3.107 MHz
     - high
     - Open; the pick must hold the bandwidth over supply and passives as well as process and
       temperature
     - ``doc/crossings.md``; pending ``crossing_bandwidth``
   * - The oscillator circuit of benches osc, model, drift and loop carried no wire load on VREG,
       VCTRL, TC, the ladder or the bias lines
     - medium
     - Every core net in the circuit takes the core's wire load
     - benches ``osc``, ``bank``, ``model``, ``drift`` and ``loop`` at every corner
   * - The whole transistor loop (``make loop-full``) picked the pump setting from the first
       pump's currents, 7 to 13 µA, not from the gain count
     - medium
     - It picks from the gain count as the logic does, the same function as bench loop
     - ``tests/test_loop.py``

Second review of the bench costs
--------------------------------

The clean clone of commit 1689916 still took about 218 core-minutes against 180. Each bench was
then read again for the spans and options its figures need, with every cut checked against a
tighter run. Each bench's note has the checks, and ``doc/bench_cpu.md`` the costs. The clean
clone of commit bc54c39 then took 27 minutes and about 150 core-minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bench osc ran the slowest bands of each sweep under the fastest band's ceiling, which
       they do not need
     - low
     - Each sweep runs in a slow and a fast part under its own ceiling, and every adjacent pair
       of band_step and band_overlap comes from one part; bands are timed on the ring's eight
       phases over 1.17 periods; three probes plan the sweeps
     - bench ``osc`` at every corner; ``doc/osc_bench.md``
   * - Benches model and drift settled each band for up to 2.4 periods, probed for 30 ns at
       band 63, and measured every level in the bands that tracking passes
     - low
     - The osc bench's settling of 0.25 periods and 0.5 a changed bit, its planning probes,
       and only the level that decides each tracking step in the bands passed; the band error is
       0.21 % at most against a sweep settling two periods and one a bit
     - benches ``model`` and ``drift`` at every corner; ``tests/test_characterise.py``,
       ``tests/test_pll.py``
   * - Bench cp_preset ran three 1.5 µs transients and bench pfd three 90 ns runs
     - low
     - The preset hold is read from 0.1 to 0.6 µs, since a 3.5 µs run of the held pump shows no
       slow pull; one 70 ns detector run holds the in-phase, late and held cases
     - rows preset_hold, pfd_reset and pfd_reset_long at every corner; ``doc/pump.md``,
       ``doc/pfd.md``
   * - The settling run's solver tolerance moves the lock figure: reltol 3e-3 read 7.1 to
       30.0 ppm against 17.9 to 18.9 ppm at reltol 1e-4, and ngspice holds trtol at 1 in a deck
       with XSPICE devices
     - low
     - The run keeps the default reltol and takes a 1 ns ceiling, within 2.6 ppm of the
       tighter run at every corner
     - rows lock and model_agreement (bench ``loop``); ``doc/loop_bench.md``
   * - The regulator bench's heavier ring load reads 0.44 to 0.57 kΩ and 0.006 to 0.42 pF in
       runs that differ only in length under the 40 ps ceiling (0.440 kΩ and 0.181 pF under
       20 ps), which moves ldo_bandwidth at tt and 125 °C between 75.2 and 77.5 MHz
     - low
     - Open; a larger tone or a 20 ps ceiling in the load's admittance run
     - pending ``ldo_load_fit``
   * - The window comparator bench clocked its comparators every 20 ns with a 10 ns low phase
       and sampled the outputs on CLK's fall, while the logic drives WCLK 160 ns high and 160 ns
       low and samples HI and LO on REF; decisions read up to 0.9 ns short and trips up to 1 mV
       off
     - low
     - The bench takes the core's clock and a kit flip-flop on REF at each output that moves
     - rows wcomp_offset_hi, wcomp_offset_lo and wcomp_decision at every corner;
       ``doc/wcomp.md``

Review of the calibration path
------------------------------

The logic, the model and every corner had landed with each dynamic row met. The cells, the logic,
the model and the benches were then read again with short runs at one corner, on the committed
block sets and on copies of the logic with one behaviour changed. The comparators disturbed the
loop they watch, the gain count started before its preset had settled, and the drift and logic
rows passed whatever the tracking or the pump pick did. The repairs below are all in the
calibration path.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Comparator kick: at tt the StrongARM's 20 µm by 2 µm input pairs pulled VHI from 0.735
       to 0.389 V and VLO to 0.333 V through the ladder's 10 kΩ taps at the clock's rise, VCTRL
       fell 52 mV and VREG 70 mV, and with VCTRL at 0.649 V, below VLO, the comparators gave
       HI = 1 and LO = 0. The bench tied VCTRL to VHI and the loop runs held WCLK low, so
       nothing saw it
     - high
     - A continuous-time preamplifier (gain about 10) ahead of each latch, with a MIM capacitor
       on each preamplifier output, so each input sees a gate that never switches; 2 pF of MIM
       on each ladder tap. Bench wcomp drives VCTRL from the filter with the pump held and the
       taps from the ladder at their own impedances, clocked as the logic clocks it, and every
       transistor loop run clocks the comparators from the release on
     - rows wcomp_kick_vctrl (0.5 mV), wcomp_kick_ladder (1.5 mV), wcomp_wrong_decisions,
       wcomp_offset_hi, wcomp_offset_lo and wcomp_decision (bench ``wcomp``) at every corner;
       rows lock, model_agreement and power (bench ``loop``) with WCLK running
   * - Gain count before the preset settles: the count started 64 REF cycles after a level
       change while C1 charged through R and the preset switch from a 10 kΩ tap and dragged the
       ladder, so the counted span was 67.6 mV, not 70.4 mV, and the count read 4 % low at tt
     - medium
     - A preset buffer in dravik_cp drives VCTRL from the selected tap, which then sees only a
       gate, and one buffer serves all three levels so its offset cancels in the span; the count
       waits 256 REF cycles, against 2.86 µs of settling at ss and 125 °C. The model presets
       VCTRL through its measured source and counts over the logic's own wait
     - row preset_span (bench ``cp_preset``) at every corner; row preset_hold; the model's gain
       counts in benches ``model``, ``drift`` and ``logic``; ``tests/test_pll.py``,
       ``tests/test_loop_model.py``
   * - Drift rows that can't fail: at ff a copy that steps the band the wrong way drove VCTRL to
       0.952 V with no slip and no loss of lock, and with tracking off VCTRL ended 49 mV above
       VHI with every drift row met. The model read tuning curves as straight lines past VHI,
       held the pump's current past its compliance and put no limit on VREG
     - high
     - VREG stops at the supply less the regulator's measured dropout, the pump follows its
       measured compliance from rail to rail, and a tuning curve is measured from half a window
       below VLO to the VCTRL where VREG meets its limit and read nowhere else. A stopped divider
       stops in the model's detector. Bench drift counts window misses, stretches outside the
       window longer than three samples and a hold-off
     - row drift_window_misses (bench ``drift``) at every corner; ``tests/test_tracking_faults.py``
       runs the ramp at ff on the patched copies ``tracking_reversed`` (332 slips, 54 misses)
       and ``tracking_off`` (72 misses)
   * - Logic bench blind to the pump: a copy with ICP tied to setting 2 passed all 47 cases,
       since every set and ramp wanted setting 2 or sat where "within one" admitted it
     - high
     - Cases at the other temperature of the ss and ff sets, whose counts sit well inside
       settings 1 and 3, expect the table's exact pick, and the ramp runs the ff set through
       seven band steps and checks the logic's estimate at each. No condition inside the
       specification's ranges counts above 392 on the schematic ring, so setting 0 has no case
     - bench ``logic`` (61 cases), whose ``gain_check_steps_one_setting`` cases expect
       settings 0 and 2 beyond the check's bounds; fault ``band_step_pump`` on row
       logic_bench; ``tests/test_logic_faults.py`` for the swapped nearest band
   * - Bias bench load: at ss, 1.14 V and -40 °C the pump's mirror on IB_CP settles at 1.91 µs
       against 1.36 µs with the bench's diode, and EN rose from an ideal ramp
     - low
     - IB_CP drives dravik_cp at setting 0, IB_LDO the regulator, EN comes from a kit flip-flop
       with its wire, and bias_start times the pump's own bias node to 1 %
     - row bias_start (bench ``bias``) at every corner

Review of the bandwidth over the ramp and the settling run
----------------------------------------------------------

With the calibration path repaired, the model bench and the loop bench were read again. Both
judged the loop in states that the core only passes through: the bandwidth at the two ends of
the temperature range, and the settling at the fitted ring's own lock.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bandwidth rows look only at the temperature extremes. At tt, ratio 10.25, calibrated
       at -40 °C and heated, the logic holds its band and setting 1 until VCTRL reaches VHI just
       below 120 °C, and the bandwidth there is about 1.32 MHz, while the two ends alone give
       1.5 MHz or more
     - high
     - Bench model calibrates every ratio at each end and ramps the die to the other in 1 °C
       steps, with the band and setting that the logic holds at each degree and every setting
       that the count's error allows. The gain control itself is not yet mended (doc/loop_gain.md)
     - row bandwidth_low (bench ``model``, pending: 1.324 MHz at tt);
       ``tests/test_pll.py``, ``test_the_ramp_finds_the_loop_leaving_bandwidth_low_inside_the_range``
       on tests/cases/blocks_tt_ramp.json; pending ``gain_control``
   * - The settling run starts in lock and the model compares with itself. Its .ic put VCTRL at
       the fitted ring's lock voltage, so only a 0.1 UI step was left, its lock figure was the
       model's own residual for that step, its 32-cycle window was shorter than R·C1, and
       model_agreement compared the model with a run whose ring and divider are the model's fit
     - medium
     - The settling run starts where the logic releases the loop: VCTRL and C1 at VPRE, the band
       of the logic's search, the pump setting it picks and REF 0.37 UI after DIV. It runs until
       the model's residual is under 1 % of the initial error and then judges lock over the
       larger of 135 cycles and three R·C1, failing on a wrap after acquisition or a first
       correction of the wrong sign. The model, started from each run's own state, predicts the
       settling run and each of the ten cycles of the transistor run, and model_error_pct is the
       larger of the two comparisons
     - rows lock, lock_typical and model_agreement (bench ``loop``) at every corner;
       ``tests/test_model_step.py``, ``tests/test_lock_figures.py``, ``tests/test_settling.py``
       and ``tests/test_loop_model.py``, where a model started with the step reversed fails

Review of the loop-gain control
-------------------------------

The proposed control (24 pump settings 5 % apart and a third comparison at VPRE that adds two
settings) was worked through on the committed parameter sets with the model, plus two scratch
ngspice runs of the present dravik_cp at the top current. Nothing was built, and the 1.056 margin
of the third attempt is not a figure that the core would reach. It rests on an ideal comparator
at VPRE, on ideal 5 % pump steps and on a bench that cannot see either. A two-setting step in
lock does not kick the phase by itself. The model gives at most 196 µUI for a +22 % step in the
middle of the ramp. In the present cell a switched leg's UP and DN currents stay within 0.6 % of
each other while the leg turns on, and they put at most 0.005 pC on VCTRL.

Figures come from the model on the committed parameter sets of the three corners and from two
short schematic runs of the present dravik_cp (one leg switched at tt and 27 °C, and the DC
mismatch at the top current at 125 °C and at ff and -40 °C). Those scripts and decks were
scratch work and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The VPRE bit follows the comparator's offset, not the temperature. At ss the locked
       VCTRL moves only 6.0 to 12 mV over the whole 165 °C ramp, and 17 of the 26 ramps move
       less than 10 mV (N 9 m 3 from 125 °C moves 6.0 mV), against the 5 mV 3σ that rows
       wcomp_offset_hi and wcomp_offset_lo allow. After the search VCTRL also locks 0.06 to
       9.4 mV from VPRE (median 1.7 to 2.2 mV), on the side that the bracket's rounding picked.
       The term is then on at calibration in 5, 10 and 11 of the 26 ramps at tt, ss and ff,
       which says nothing about the temperature. At ss a 3σ part can hold the +2 settings over
       the whole ramp, or never get them. A 10 % pump error moves the bandwidth by 8 to 10 %
       (1.462 to 1.610 MHz at ss, N 10 m 1, 125 °C), and the third attempt is only 5.6 % inside
       1.5 and 3 MHz
     - high
     - Trim the VPRE half at calibration. While RELEASE_SETTLE holds VCTRL at VPRE, search a
       small offset trim in the preamplifier (about ±6 mV in 0.5 mV steps) until the bit
       flips. Then make the term relative to the release, adding the settings only once VCTRL
       has moved a set distance above where it locked. Evaluate the law with the trip at the
       trim's residue and the hysteresis, in both signs. If no law keeps the ss cases inside
       the limits with that spread, the term cannot serve at ss, and a measure of the
       temperature's change since calibration is needed instead
     - pending: not built
   * - The plan fixes no hysteresis or filter for the VPRE bit. In lock VCTRL sits still at a
       fixed temperature, and during the ramp it crosses VPRE at 6.2 to 88 µV/µs, which is 2 to
       28 µV for each 320 ns sample. A part whose lock point falls within the comparator's
       noise of its trip gets a random bit on every sample. The noise is a hand estimate of
       about 40 µV rms (preamplifier pair, latch over its gain of 10, VPRE tap's 9.7 kΩ). VPRE
       is also 0.583 of VDD and VCTRL is not, so each millivolt of supply noise below 1 MHz
       moves the trip by 0.58 mV. Each flip moves ICP by two settings. In the present cell a leg
       that turns on settles to 1 % in 0.54 µs and one that turns off settles in 0.01 µs, so at
       one flip a sample the current never settles. Its average then sits between the two
       settings
     - medium
     - Give the logic a filter for the VPRE bit like the band step's. The term changes only
       after 8 agreeing samples and then holds for a hold-off of at least 1024 REF cycles. Give
       the half an analog hysteresis of at least ±1 mV, above the noise and the supply's
       share. Change ICP on the falling edge of REF, while the pump is idle. Add a case to the
       logic bench that parks VCTRL at the trip with seeded noise and counts the ICP changes
       per millisecond
     - pending: not built
   * - Rows that cannot fail. The ramp bench and the attempts read the VPRE term at the exact
       VPRE with no offset, noise or hysteresis, and they take the pump settings as ideal
       multiples of setting 0. The margin left is 1.056 against 1.053, which is 0.3 %. Moving
       the trip by 5 mV at ss is worth most of the ramp, and a 10 % current error is worth 8 to
       10 % of bandwidth, so neither is inside that margin. The drift and logic benches close
       the loop around the model's ideal comparator, so a logic with no filter on the VPRE bit
       passes them
     - high
     - The ramp bench reads the term with the trip at VPRE ± the trim's residue ± the
       hysteresis and keeps the worst of both signs. It takes the pump's currents from the cp
       bench at all 24 settings, as the count's error is taken now. The model's comparators get
       a fixed-seed offset of both signs and a seeded noise. A copy of the logic with the VPRE
       filter removed must fail a logic or drift row
     - pending: not built
   * - The 5 % steps are not made by one mirror of whole units. With the present 0.244 µA unit,
       3.2 µA is 13.1 units, and the 24 settings rounded to units give only 22 distinct currents
       with steps from 0 to 9.1 %. With a 0.16 µA unit (a 62-unit diode on 10 µA) the steps
       still run from 3.0 to 8.3 %, so the two-setting term is 6 to 14 %. The attempt assumed
       exactly 5 % and 10 %
     - medium
     - Choose the unit and the diode so that every rounded step lies within 5 ± 0.5 %, which
       needs about 100 units at the lowest setting and 307 at the top (twice that with the DN
       feed copies, at 32 µm² of gate a unit), or else a coarse and a fine mirror.
       Search the law on the rounded currents, then on the cp bench's measured ones
     - pending: not built
   * - The top current 9.8 µA is 1.49 times the present top, 6.59 µA. The NMOS sink (XMNOB,
       XMNDB, w=1.5u l=2u) and XRLIFT (31 kΩ, 0.30 V at 9.8 µA against the 0.20 V its comment
       allows) are not sized for it. In a scratch DC run of the present cell at code 3 with IB
       from an ideal sink raised 1.487 times, the DN current ran 1.75 % below UP at ss, 1.14 V,
       125 °C and VHI, against 0.3 % above it at the present current. The row cp_mismatch allows 2 %,
       and the bench already reads up to 1.45 % with the real bias
     - medium
     - Scale the NMOS mirror, its cascode bias and XRLIFT with the top current, and keep the
       drop on XRLIFT at 0.2 V. The cp bench measures mismatch and compliance at all 24
       settings and at every level, with the 23 switched legs in place
     - pending: not built
   * - The setting is 2 bits everywhere it is carried: ICP[1:0] in dravik_ctrl, pick() and
       the ICP register field, ICP1 and ICP0 on dravik_core with their wire loads,
       model.loop_model.SETTINGS = 4 and the pump arrays (3, 4) of every saved set (version 3),
       the characterisation's 8 sweeps, and the fault pump_tied. The plan names none of these.
       Twenty-four settings need 5 bits, and the sweeps grow to 48 a temperature, which bench
       model's CPU time must carry
     - medium
     - Widen ICP to 5 bits through the register (ICP 4:0), the core ports and the pump's decode.
       Move the saved sets to version 4. Record the characterisation's CPU time against CI's
       budget, or sweep the settings in one DC run each way
     - pending: not built
   * - The comparator's kick on VCTRL is limited as a voltage peak (wcomp_kick_vctrl, 0.5 mV),
       but the phase follows the charge left on C2. In the model a 0.23 mV step on VCTRL gives
       a peak phase error of 1.0 to 2.2 mUI (19 to 44 ps) at N 11 m 1 at -40 °C, and 0.5 mV
       gives 2.1 to 4.7 mUI. A third half on VCTRL adds its own kick, and a kick whose sign
       follows the decision turns a chattering bit into phase modulation every 320 ns. The new
       half also throws its kick onto VPRE, which sets IB_CP through the V/R leg and feeds the
       preset buffer, and wcomp_kick_ladder measures only VLO and VHI
     - low
     - Bench wcomp measures all three halves together, with the VPRE tap in the ladder figure.
       It also measures the charge that each edge leaves on VCTRL 40 ns after it, to be held
       against the phase that the loop row allows
     - pending: not built
   * - After a band step VCTRL does not land in the other half of the new band. At tt it lands
       25.6 to 29.3 mV above VPRE after every step up (15 steps), and at ff 28.9 to 33.9 mV
       above after a step up and 30.4 to 35.2 mV below after a step down (140 steps). From the
       first step on, the term is therefore a constant two settings added to an estimate that
       already follows the ring's slow-down, and it tracks nothing in the later bands. The plan
       and the logic bench do not say what the pick after a step must be
     - low
     - State the pick after a band step (estimate alone, or estimate plus the term) and search
       the law for calibration counts and step estimates separately. The logic bench checks
       the exact pick after each step with the bit both ways
     - pending: not built

Review of the pump bias that follows the ring's gain
----------------------------------------------------

We reran the plan's survey with the tracking table (model, committed parameter sets, 1.841 to 2.290 MHz in 5 °C and in
1 °C steps), a scratch copy of it with the logic's pick, scaled currents and no count check, and hand cases from the kit's
mismatch parameters and the study's CSV. Schematic start-up transients of dravik_bias, dravik_ldo, dravik_icpbias,
dravik_cp and dravik_lpf, with VCTRL held at 0 V until EN_LDO and VREG unloaded or on 500 Ω and 1 pF for the ring, ran at
tt 27 °C 1.2 V, ss -40 °C 1.14 V, ff 125 °C 1.26 V and mos_fs -40 °C 1.14 V, and were not kept. No loop, ring, mismatch or
signoff bench was run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The logic still picks the pump setting from the gain count. The note says so, and nothing
       in the plan changes dravik_ctrl. The survey judges setting 1 at every point, but the core
       would run the new bias at the logic's pick. Over the same ramps with pick() applied to the
       held count, and the tracked current scaled by the setting's units, the model gives 2.019 to
       3.036 MHz at tt and 2.292 to 3.128 MHz at ff. That misses row bandwidth_high at both
       corners. The logic picks setting 2 or 3 at every ff point and setting 2 at 638 of the 884 tt
       points
     - high
     - Hold ICP at setting 1 in dravik_ctrl, both at calibration and at every band step. Keep the
       manual ICP write. Rewrite the logic cases that expect ICP to follow the count.
       icp_follows_band_steps requires more than one setting over the steps, so it fails once
       the setting is fixed. The survey's figure stands only for that logic
     - dravik_ctrl holds ICP at setting 1 from reset, at calibration and at every restart, and
       a band step leaves it (commit 6fff84b); bench ``logic`` cases
       ``gain_check_steps_one_setting``, ``restart_and_ratio_write_take_the_fixed_setting``,
       ``manual_icp_write_holds`` and ``icp_holds_through_band_steps``; bench ``model`` holds
       setting 1 under the check over the ramp (2.010 to 2.165, 1.963 to 2.201 and 1.989 to
       2.115 MHz at tt, ss and ff, model, ``signoff sim`` on 9069419, c3f5113 and d5090f1)
   * - The preset buffer (XMBP, and from it the tail XMIT and the sink XMON) now runs from IB,
       which is zero whenever EN_LDO is low. In IDLE, in the 128 BIAS cycles and after a disable,
       XMDR grounds VREG, so VREG, IB and the preset are all at zero and only leakage sets VCTRL.
       The 2.56 µs during which the old bias already held VCTRL at VPRE is lost. We held VCTRL at
       0 V until EN_LDO rose. VCTRL then came within 0.5 % of the window about VPRE 6.8 µs after
       EN_LDO at tt (7.2 µs with the load) and 7.1 to 7.2 µs at ss -40 °C 1.14 V. The first search
       count starts 5.44 µs after EN_LDO, when VCTRL was still 1.4 to 1.9 mV off. At mos_fs
       -40 °C 1.14 V with the load, VCTRL was at 14 mV when the first count started and reached
       VPRE 13 µs after EN_LDO, so the first three approximation steps counted a ring sitting on
       the regulator's start-up floor. No run stayed at zero. The only reason is that the
       regulator's start-up circuit holds VREG near 0.53 V with VCTRL at 0 V, which leaves the
       leg a little current. Unloaded, VREG relaxed between 0.35 and 0.65 V, and ngspice stopped
       on a too-small time step (tt at 5.0 µs, mos_fs at 11.7 µs)
     - high
     - Bias the preset buffer from dravik_bias's IB_CP through a second input of dravik_cp (the
       V/R leg stays in the cell), or give dravik_icpbias a floor current from dravik_bias. The
       search must not start before VCTRL is at VPRE. Add a row for the time from EN_LDO, with
       VCTRL at 0 V, to VCTRL within 0.5 % of the window about VPRE, against the PRESET timing
       less SEARCH_SETTLE. It runs at every corner and once at the mos_fs and mos_sf crossings,
       with the ring or its measured load on VREG
     - the preset buffer and the cascode bias stay on IB from dravik_bias and the legs take
       IBT (commit e8850db); row vctrl_start (bench ``start``) at every corner at -40 and
       125 °C, and once at mos_fs and mos_sf, 1.14 V and -40 °C (3.56 and 3.30 µs, outside
       CI, doc/icpbias.md)
   * - Every deck that gives dravik_cp its IB takes it from dravik_bias's IB_CP at a fixed
       current. These are benches/cp.sp (cp_mismatch), cp_preset.sp (preset_hold, preset_span),
       bias.sp (icp_r, bias_start), pfd.sp (the reset rows and the pump's power) and wcomp.sp (the
       held pump), together with characterise.py's pump table, reset pulse and preset step,
       which set the model's pump. Once the cell is in the core, each of these rows passes
       whether dravik_icpbias is right, wrong or missing. Nothing in signoff runs the study,
       top/dravik_core.spice does not yet hold the cell, and the osc bench leaves off VREG the
       leg's 15 to 23 µA
     - high
     - Put dravik_icpbias into the core. Every deck then feeds dravik_cp as the core does, from
       the cell on the VREG of a dravik_ldo that follows the deck's VCTRL, with the 20 fF line.
       The model's pump table becomes this measurement at the corner at every VCTRL level, so
       the study's committed CSV is no longer the source
     - benches ``cp``, ``cp_preset``, ``bias``, ``pfd`` and ``wcomp`` and the model's pump
       table, reset pulse and preset step feed dravik_cp from dravik_icpbias on a regulator that
       follows VCTRL, with the ring's load on VREG and the 20 fF line; bench ``osc`` carries the
       leg on VREG
   * - Row icp_r (80 to 100 mV, with Icp·R moving only with VDD and resistor matching) cannot
       hold for the new bias, because the new bias moves Icp·R with process and temperature on
       purpose. Take the study CSV at the regulator's VREG with VCTRL at VPRE, at setting 1,
       times the filter R and referred to 9 µA. This gives 74.1 mV at ss -40 °C, 96.8 mV at tt
       -40 °C, 115.3 mV at ss 125 °C, 123.8 mV at ff -40 °C, 137.1 mV at tt 125 °C and 161.0 mV
       at ff 125 °C. Driven as the core drives it, the row fails at five of six points. Left on
       dravik_bias, it measures a current that the pump no longer gets. bias_start has the same
       problem, since it times IB_CP at dravik_cp
     - high
     - The row cannot be eased. The plan must amend the architecture's budget for dravik_bias
       and dravik_cp through review. icp_r and bias_start then stay on the V/R leg only where
       that leg still feeds something in the core (the preset buffer above). New rows hold the
       tracked current (Icp·R against VREG at VLO, VPRE and VHI, and its start-up time from
       EN_LDO)
     - row icp_r gave way to 18 rows icp_r_{lo,pre,hi}_{tt,ss,ff}_{cold,hot} at setting 1,
       Icp·R from the regulator's VREG at VLO, VPRE and VHI, each with the range that keeps
       1.58 to 2.85 MHz at its corner's lock points (derivation in doc/icpbias.md); bias_start
       stays on IB_CP, which feeds the preset buffer
   * - Fault pump_diode_half cannot move bandwidth_high under the plan's model path. The survey
       sets scale = table current / the model's pump at setting 1, so a doubled pump in the cp
       bench halves the scale and the bandwidth does not change. The table comes from the
       committed CSV, which the patched copy does not rerun. When the tracked current is really
       doubled, the model gives 3.54 to 4.09 MHz over the three corners, well past 3 MHz. That is
       only true if the model measures it
     - high
     - Measure the model's pump with dravik_icpbias driving the patched dravik_cp at the corner
       (see the bench row above), with no committed table in bench model. Rerun the fault at
       every corner and record that it fails bandwidth_high
     - bench ``model`` measures the pump through the leg at its corner; the patched copy of
       d5090f1 gives 3.881 MHz at tt, 3.738 MHz and 2.71 dB at ss and 4.042 MHz at ff (model,
       ``signoff sim`` from the copy); the [[fault]] reruns bench ``model`` at every corner
   * - Fault pump_tied stops making sense. With the setting held at 1 in the logic, the patch's
       context (``icp <= pick(gain_count);`` at calibration and at the band step) is gone, so the
       patch does not apply and the fault cannot run, which counts as a failure. If the pick
       lines stay and are ignored, the fault tests nothing
     - medium
     - Replace it with a logic fault that matters at a fixed setting, for example a band step
       that writes setting 2. A logic case must check that ICP stays at 1 through calibration,
       band steps and restarts. Keep the old entry listed until the new one is in
     - fault ``band_step_pump`` (a band step that writes a setting) fails bench ``logic`` on
       the ff ramp at its first band step; case ``icp_holds_through_band_steps``
   * - With a fixed setting, nothing compares the pump with the ring's gain any more, so a gain
       error goes straight into the bandwidth. In the survey with the tracked current times
       0.8, ff gives 1.461 to 1.700 MHz and misses bandwidth_low. ff reaches 1.5 MHz at about
       0.82 and the 5 % margin (1.58 MHz) at about 0.86. Times 1.25, the widest point is
       2.758 MHz. An extracted ring whose gain is 18 % below the schematic's fit is therefore not
       corrected. The same is true of a leg current that is 18 % low
     - medium
     - Keep the gain count as a check. A law of the count on top of the tracked current (steps to
       setting 0 or 2 only outside the range that setting 1 covers) can be searched by the
       survey, or CAL_FAIL can be raised there. Run the model on the extracted ring's parameter
       set before the count is dropped
     - the gain check's bounds (150 and 368 counts) leave every nominal point at setting 1;
       ``scripts/gain_law_survey.py --check --search`` with the ring's gain and the tracked
       current at 0.8 and 1.25 times (doc/loop_gain.md); a ring 20 % slow misses the 5 % margin
       at tt and ss, pending ``gain_check_coverage``
   * - No mismatch run was made of the leg. From the kit's parameters (PMOS 2.2 mV·µm, NMOS
       3.9 mV·µm), by hand, XMPD against XMPC (40 × 0.26 µm each) gives 0.96 mV. In weak
       inversion, at about 25 per volt, that is about 2.4 % on the copy. XMND against XMNO
       (8 and 15 units of 1 × 2 µm) gives 1.2 mV, about 1.8 % at 15 per volt. Together with R_b
       (230 µm) against the filter R (38.65 µm), which match only in their corner, that comes to
       about 3 % rms and 9 % at 3 sigma, half of ff's 18 % low-side margin
     - medium
     - Run the leg and the pump at 20 fixed seeds at every corner. The survey then takes ff's
       narrowest point at the 3-sigma low current. If the margin is short, enlarge XMPD, XMPC
       and the sink, or move the leg into moderate inversion
     - 20 mismatch samples of the leg and the pump at tt, ss and ff at each corner's supply
       (benches/icpbias_study.py, doc/icpbias.md): 9.7, 10.2 and 9.2 % at 3σ in the mean of UP
       and DN, ff's low side at 0.908; the survey at 0.88 of ff's tracked current gives 1.772 to
       1.864 MHz (model); row cp_mismatch reads 20 samples of the pump at 3σ at every corner
   * - The tracking rests on a fit of the kit's width scaling. A 40 µm single finger gives a
       spread of 1.165, and 20 µm or 4 µm fingers at the same total width give above 1.23. A
       drawn device folded into fingers, which LVS would still match, loses a third of the
       margin the note claims. The diode tracks a PMOS threshold only, while the ring's gain
       follows its own mix of devices. The skewed corners mos_fs and mos_sf separate the two, and
       neither is run
     - medium
     - Keep ng=1 and w=40u as the layout's rule, and check it in LVS by size. Run the survey at
       the 20 µm and 4 µm spreads, and run the study and the ring's gain at mos_fs and mos_sf,
       to show what the bandwidth rows keep
     - ng=1 and w=40u are kept. mos_fs and mos_sf at 1.2 and 1.14 V run the leg 4 to 8 % low
       and high, the ring's gain at band 43 stays within 0.979 to 1.026 of tt
       (benches/icpbias_study.py, doc/icpbias.md), and bench ``model`` gives 1.979 to 2.125 and
       2.101 to 2.249 MHz there (model, doc/crossings.md). The leg stays a schematic block, so
       no drawn device is checked
   * - The study ran at 1.2 V only, but the model's ss set is at 1.14 V and its ff set at 1.26 V, so
       the survey mixes supplies. At 1.14 V the IB node (VDD less the pump diode's VSG) loses
       60 mV of headroom over the sink's output cascode. At ss -40 °C the regulator's VREG with
       VCTRL at VLO is 0.852 V, only 2 mV inside the study's 0.85 V sweep start
     - medium
     - Run the study at each corner's own supply and at fast, hot and 1.14 V, with the sweep
       taken down to the regulator's start-up floor. The survey then reads the table at the
       set's supply
     - benches/icpbias_study.py at each corner's supply, ff also at 1.14 V, VREG 0.75 to 1.10 V,
       every lock point 0.08 V or more inside (survey 1.845 to 2.282 MHz, model)
   * - The preset buffer loses bias at the low end of the window. IB with VCTRL at VLO (the gain
       count's VLO level) is 6.48 µA at ss -40 °C by the CSV. The buffer was sized on 10 µA, so
       its 12.2 µA sink becomes about 7.9 µA, against the 7.4 µA that a full window step draws.
       preset_hold, preset_span and the preset settle behind LEVEL_SETTLE are measured on the
       old bias
     - medium
     - The preset buffer on dravik_bias (second row) removes this. Otherwise cp_preset must run
       on the new bias at every corner, and LEVEL_SETTLE must follow its settle
     - the preset buffer stays on IB (second row); bench ``cp_preset`` on the tracked feed at
       tt, ss and ff, rows preset_hold and preset_span
   * - During a pump pulse VCTRL steps by Icp·R (about 55 mV at tt), and VREG by 1.34 times that.
       The leg follows VREG through its Y node and the 16 MHz gate filter (a pole near 10 MHz by
       hand). In acquisition and after band steps, pulses longer than about 15 ns therefore run
       UP about 0.9 µA (17 % at tt 27 °C, at 12.7 µA/V) high and DN as much low. The model holds
       the pump fixed at each point, so the drift rows do not see this. The regulator's ripple at
       450 to 600 MHz and its noise on VREG reach IB only through the same filters, and nothing
       has simulated them
     - low
     - The model takes the pump current from VREG through the leg's measured poles. Compare the
       ten-cycle transistor run, and a 0.3 UI phase step, with the cell in the core. A transient
       with the ring on VREG reads the ripple on IB
     - the model takes the pump from VREG through the leg's two measured poles (1.6 to 2.7 and
       2.5 to 4.9 MHz over the corners); the ten-cycle transistor run takes a 0.3 UI step and
       compares the pump's charge with the model's (2.22, 3.16 and 1.50 % at tt, ss and ff
       through the poles, commit 73b2c2f, doc/loop_bench.md). The ripple on IB is not read

Review of the run store, the gain control and the pump's matching
-----------------------------------------------------------------

The landed commit was read again with the run store switched off, and its rows were traced to the
runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A run store shares results between benches. Benches model and drift read their band tables
       from the osc bench's probes and sweeps, and a fault's rerun simulates only the decks whose
       key changed. With the store off the sign-off took 30.2 minutes, and the fault stage grew
       from 65 s to 13 minutes, since bench model ran one ngspice run at a time
     - high
     - The store and the sharing are removed. Each bench simulates what its rows need at its
       own corner, a fault reruns its bench whole, and the long benches run their own decks
       side by side (bench osc on three workers, the characterisation of benches model and
       drift on a pool of three), one folder and one thread a run
     - scripts/run_cache.py removed (commit e8850db); each bench's CPU in doc/bench_cpu.md from
       the clean-clone run
   * - No gain control in the core holds the ramp. With the setting picked at calibration, bench
       model gave 1.324 MHz at tt (N 10, m 1, band 37, setting 1, 114 °C) and 1.483 MHz at ff
     - high
     - dravik_icpbias in the core feeds the pump's legs through IBT, ICP holds setting 1, and
       the gain count stays as a check (Review of the pump bias that follows the ring's gain)
     - rows bandwidth_low, bandwidth_high and peaking (bench ``model``) over the whole ramp,
       every ratio and both directions at tt, ss and ff
   * - Row cp_mismatch read the nominal pump only, while 20 mismatch samples spread UP less DN by
       6.4 % of UP at 3σ. The NMOS mirror's 1.5 by 2 µm pair alone differs by about 3 mV at 1σ
     - medium
     - The row reads 20 fixed-seed samples at 3σ at setting 1, at every corner and both ends of
       temperature. The NMOS mirror's pair is 16 by 32 µm and its cascodes 32 by 8 µm
       (doc/pump.md)
     - row cp_mismatch (bench ``cp``): the worst end of the 3σ band is -1.68 % at ss and
       -40 °C (``signoff sim`` on cc6b2fb, schematic)
   * - Row tap_spacing reads nominal devices. A schematic run outside CI, with fixed-seed
       mismatch at ss, gives some samples whose worst single cycle exceeds 2 %
     - medium
     - Quote tap_spacing as without mismatch; phase_spacing judges mismatched taps
     - pending: the tap bench
