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
     - pending: logic bench and flow (``dravik_ctrl``)
   * - WCOMP clocked only after lock while lock needs its sample, so a latch that powers up
       high holds the sequencer forever with no flag
     - high
     - WCOMP is clocked every 16 REF cycles from the release of PRESET, and lock and drift use
       the same samples
     - pending: ``dravik_wcomp`` and the logic bench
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
       the regulator's bandwidth and margin; rows bandwidth and peaking are pending on the model
   * - The search gives up on end bands that the window could lock (ss, ratio 12.00, band 31
       at mid-window counts 123 of 128)
     - medium
     - A search that ends on the first or last band counts it again at VLO or VHI, and asserts
       CAL_FAIL only if it still misses
     - pending: logic bench, calibration cases
   * - Drift window of 0.60 to 0.80 V is 36 % of tuning, so a 10 % drift never crosses a
       threshold
     - medium
     - VLO and VHI at 0.554 and 0.6125 of VDD (about ±6 % of frequency), and one more search
       count picks the nearer bracketing band
     - ladder in ``dravik_bias`` (bench ``bias``); drift rows pending on the model and logic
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
     - pending: logic and model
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
     - pending: logic bench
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
     - pending: logic and model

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
     - pending: ``dravik_wcomp``, with the rule written into its pending row
   * - Gain through the regulator is about 1.8 GHz/V, so even the lowest pump setting (7 µA)
       gives Icp·Kvco 1.42 times the design value, and 2.37 GHz/V at the fast spread gives
       3.5 MHz and 2.0 to 2.4 dB
     - high
     - Scale the pump's settings by about 5/9 (4.0 to 6.3 µA), or halve R and double C1 and C2;
       until then the loop bench picks the setting nearest the design Icp·Kvco from the measured
       gain, as the calibration will
     - pending: ``pump_scale``; the loop bench prints Kvco and the chosen setting
   * - The regulator bench loads the regulator with 2 mA while the ring draws about 0.42 mA at
       tt; at 0.45 mA the margin at ff and -40 °C falls to 55°, and to 52° at 0.3 mA
     - medium
     - Load the regulator bench with the ring's measured current down to about 0.3 mA and restore
       60° of margin
     - pending: ``ldo_light_load``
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
     - pending: drift rows
