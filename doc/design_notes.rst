Design notes
============

Each entry is a failure met while building the column, with its cause and the fix. Figures are
from ``signoff sim`` or ``signoff run`` on ``signoff/lemcds.toml`` unless a scratch deck or
configuration is named. Entries up to the crossings are from schematic netlists. Later entries say
whether a figure comes from the schematic or from the drawn core's extraction.

OTA gain short of 70 dB
-----------------------

- Seen: the plain two-stage OTA gave 57.6 to 60.0 dB at the four corners (``ota`` bench,
  first attempt at the ``ota_gain`` row).
- Cause: sg13_lv NMOS gm/gds is only 30 to 50 even at L = 4 um, and about 35 at V_DS = 0.3 V
  (``make gmid`` tables). The mirror M3/M4 held the first stage to about 41 and M6 the second
  stage to about 28. A low-voltage cascode mirror at n1 or a cascode on M6 does not fit, because
  PSP's saturation voltage stays above 0.12 V in weak inversion and n1 = V_GS6 is only 0.25 V at
  ff_hot.
- Fix (second attempt): PMOS cascodes (gates on vss) between the input pair and the mirror, and
  NMOS bleed sinks that take 11 uA of each side's 12 uA, so the mirror runs at 1 uA and its output
  conductance drops about ninefold. Gain is now 73.0 to 76.9 dB (with the bias cell feeding the
  bench). The sink error comes back eleven
  times larger in the mirror, so the sink bias branch is four units wide. Fourteen variants were
  simulated on the way (mirror current 1 to 3 uA, mirror L 2 and 4 um, cascode L 0.5 and 1 um).
  The mirror's pole at L = 4 um cost up to 10 degrees of phase margin, and narrow cascodes fell
  within 5 mV of saturation at ss_hot.

Summing node below ground at wake
---------------------------------

- Seen: with x parked at vcm by a switch driven from pd, the column bench still found x at
  -95 mV just after pd release, and the OTA output undershot to -0.1 V.
- Cause: the park switch opened at pd release, while the column line rose from its parked level
  through Cin and the OTA was still starting. Out was clamped to 0 V in power-down, so closing
  S_az also shared charge from x onto out.
- Fix: a sequencer output ``park`` holds x at vcm through sleep and the first 0.4 us of wake.
  S_az and S_ref stay closed in sleep, so out is parked at vcm with x, and the OTA output lost its
  clamp. x now stays above 120 mV from the first wake on at every corner.

Output droop from leakage into x
--------------------------------

- Seen: at ff_hot the settle error was 1.6 to 1.7 mV, with out falling linearly by about
  0.4 mV/us after it had settled, and 0.3 mV of the 0.34 mV at tt was the same ramp.
- Cause: about 87 pA flows into the floating x in amplify at ff, 70 C (operating point of the
  loop bench). The input pair's gate overlap carried 50 pA at L = 1 um, and each switch PMOS on x
  carried 19 pA (gate-drain tunnelling with its gate at vdd, and its nwell junction). The current
  integrates on Cf between amp + 1 us and amp + 5 us.
- Fix: the input pair moved to L = 0.26 um (4.5 um fingers, 30 pA), the park switch moved to
  ``tgate_x`` with a 0.5 um PMOS, and Cu rose from 0.4 to 0.6 pF. The settle error at ff_hot fell
  to 0.33 mV. A smaller PMOS on S_az as well cut the leakage further, but its charge injection
  then set a column-referred offset of -4 mV (``offset`` bench, tt) and pulled the whole-column
  gain to 1.962 at ff_hot, so S_az keeps the full tgate (-1.6 mV). An NMOS dummy on S_az removed
  the offset but leaked 250 pA through its gate when on, so it was dropped.

Bench servo on x
----------------

- Seen: with the planned 1 TOhm servo resistor, out sat tens of millivolts off its target and the
  operating-point check failed.
- Cause: the input pair's gate leakage (about 30 pA at tt with L = 1 um) drops 30 mV across
  1 TOhm.
- Fix: the ``ota`` bench uses 1 MOhm with 1 F to its AC drive. The ``loop`` and ``noise``
  benches hold x through a 1 MH choke, which is a short at DC and open above a few hundred
  hertz. The choke stalls a transient, so the noise bench shorts it (1 nH) for its readout run.

Floating nodes in the operating point
-------------------------------------

- Seen: the photodiode node drained by about 0.2 mV/us with the default gmin, and the noise
  bench's operating point was singular on it.
- Fix: column benches set gmin to 1e-15 and give the photodiode model a 1e15 Ohm dark leakage
  path (about 2 fA) and a 1 V start level below the reset level.
- Seen: with the sequencer in d_cosim, the column bench's operating point failed at ss_cold.
  The sequencer's outputs are undefined there. The cosim benches start from zero (uic), with the
  sequencer in reset, and the first row of the column bench is a reset row.

Bias start-up measurement
-------------------------

- Seen: the wake bench gave a bias start-up of 1.0 us at tt, then 0 us at ff_hot.
- Cause: the first probe was the column load's diode, whose current the readout's own column
  step disturbs by 1.5%. The second was a device current, which ngspice drops from the save list
  on ``reset``, so it read as a constant.
- Fix: the probe is the bias core's mirror branch, saved again after each reset. Start-up is
  judged from pd release to amp, against the current's final value; the readout's kick on vbp
  (0.8 to 1.3% at the four corners) is printed apart as ``bias_kick_pct``.

Planted start-up fault
----------------------

- The fault cuts the start-up's pull-down from vbp. The beta multiplier still starts from leakage,
  because its loop gain at zero current is the density ratio of 8. The wake bench catches it at
  tt, ss_cold and ss_hot (no figure, the absolute windows fail). At ff_hot leakage starts the loop
  in 0.49 us, against 0.32 us with the start-up, so that corner does not see it. The slip does no
  harm there, since the bias still meets its row. The design is not changed to make the fault
  visible at ff_hot, and the fault is judged as caught at the three corners that see it.

Noise over the specification
----------------------------

- Seen: the ``.noise`` estimate was 307 to 386 uV rms against 250 uV (first attempt, with
  Cu = 0.6 pF).
- Cause: the column line itself carried about 214 uV rms in autozero (``noise`` deck with the
  output on col, tt). The column sink mirrored the bias current 1:5, so the reference's noise
  current reached the column 25 times in power, about ten times the sink's own. The OTA adds
  about 155 uV at x. A first reading put flicker noise at about 7% of the power, which was
  wrong: split by device at ff_hot it is about a third (61 to 75% of the input pair's noise power
  and 85 to 91% of the follower's).
- Second attempt: the bias sources 5 uA and the column load mirrors it 1:1, for 4.8 uW more.
  The estimate fell to 297 uV at tt and 335 uV at ff_hot. The row stayed pending after this
  attempt. The third attempt, which meets it, is under "Noise, third attempt".

Output moving as valid fell
---------------------------

- Seen: at the end of a row, valid fell on the same clock edge that closed S_az and S_park, and
  out moved by -94 mV within 0.2 ns for a dark pixel at ff_hot (copy of the settle deck ending
  its row at valid).
- Cause: out has been parked at vcm through S_az since the sleep change, and the sequencer's last
  row state went straight to sleep.
- Fix: a RELEASE state holds amp and every other switch for one clock after valid falls. start
  also passes a two-flop synchroniser, and a pulse that rises during a row is ignored.

Figures are from schematic netlists, from ``signoff sim`` on a scratch copy of
``signoff/lemcds.toml`` with ``--samples 0`` (one corner a call), unless a scratch deck is named.
The scratch copy adds the crossing corners listed at the end and nothing else that the decks see.
The noise figures are estimates from ``.noise``.

Held column sink gate
---------------------

- Seen: the bias reference's noise reached the column through the sink gate at full bandwidth.
  The sink, its diode, the bias core and rppd carried 194 uV of the 335 uV at ff_hot.
- Fix: ``colload`` now joins the sink's gate (net ``hold``) to its diode through an sg13_lv PMOS
  while park is high, and holds it on 0.30 pF of cap_cmim through the row. The new ports are
  ``col iref park pd vpix vdd vss``. The PMOS well is on vdd, because an NMOS switch gets only
  0.27 V of V_GS on a gate at 0.81 V at ss_cold. The pd clamp moved from the diode onto ``hold``.
- Seen: with the first clamp (hv NMOS, 1 um by 0.45 um) the held gate fell by 8.3 uV/us at ff_hot
  (``colload`` bench), because the clamp's subthreshold leakage outweighed the PMOS drain junction.
- Fix: the clamp is now 0.5 um by 1 um. The two leakages nearly cancel, and the held gate rises by
  2.5 uV/us at ff_hot.

The ``colload`` block bench wakes the bias cell and the load with the sequencer's timing (pd falls,
park falls 0.4 us later) and a pixel on the column line. It prints the reference current at the
fall of park against its final value, which the new project row ``hold_reference_settled`` holds
to 1%. The iref_settle_pct column below was read on the park edge's glitch, which a later change
of the measurement removed (see "Reference current at the fall of park").

.. list-table:: ``colload`` bench
   :header-rows: 1

   * - Corner
     - iref_settle_pct
     - gate_error_mv
     - hold_slope_uv_per_us
     - iref_ua
     - sink_ua
   * - tt
     - 0.61
     - 0.91
     - 0.2
     - 4.88
     - 5.12
   * - ss_cold
     - 0.59
     - 0.75
     - 0.0
     - 3.60
     - 3.71
   * - ss_hot
     - 0.23
     - 0.75
     - 0.55
     - 4.61
     - 4.73
   * - ff_hot
     - 0.66
     - 1.11
     - 2.5
     - 6.77
     - 7.17

gate_error_mv is the held gate 0.1 us after park falls against the diode's final level. It holds
the last 0.2 to 0.7% of bias settling and the PMOS charge injection, and both only move the
column's DC level, which CDS removes.

Note that the reference itself is not 5 uA at every corner. The constant-gm bias on rppd gives
3.6 uA at ss_cold and 6.8 uA at ff_hot, so a fixed 5 uA window of 10% would fail there. The noise
bench therefore holds the sink within 10% of its own reference, and the reference within 0.5 to
2 times 5 uA.

Longest hold
~~~~~~~~~~~~

A 200 us copy of the ``colload`` bench at ff_hot (scratch deck ``colload_long.sp``) gives a held
gate rising by 2.46 uV/us and the column falling by 3.0 uV/us. That moves out by 6.0 uV/us, so the
droop alone uses up the settle row's 0.5 mV 83 us after the fall of park. Beside the 0.306 mV that
the settle bench shows at ff_hot, the remaining 0.19 mV lasts 32 us. The droop is linear over that
time, so the settle window (amp + 1 us to amp + 5 us) sees the same 24 uV of it for any hold. The
leakage into x (-76 uV/us at ff_hot) limits the output's hold well before this.

Open-column decks
-----------------

- Seen: the loop and noise decks hold park low, so the held gate has no DC path there.
- Fix: ``benches/include/column_open.spice`` joins the held gate to the diode through a 1 MH choke
  (``Lhold``), as ``Lservo`` does for x. It is a short at DC and open above a few hundred hertz.
  The noise deck shorts it (1 nH) for its transient, like ``Lservo``.
- Seen: the noise deck held the photodiode with an ideal source, which grounds the follower's gate.
- Fix: ``Vo_diode`` now sets a level that ``Go_diode``, a VCCS, joins to the node. It is 1 S in the
  loop deck, whose closed-loop drive uses ``Vo_diode``, and 1 pS in the noise deck. The node has
  10 fF as in the readout. The held diode sits within 0.6 mV of its level in the operating point.

Noise, third attempt
--------------------

The noise deck now writes the spectra of both phases (``noise_az.dat``, referred to the column
through the sampled charge at x, and ``noise_amp.dat`` at out) and the operating point's node
voltages. ``benches/measure.py noise`` checks the OTA's operating point with ``ota_guard``, the
sink current and the photodiode level, and integrates the spectra. Each is weighted by the CDS
difference transfer, 2 sin^2(pi f T) below 1/(2T) and 1 above, with T = 1.1 us from the fall of
az_early to valid. The amplify spectrum is referred to the column through the gain of 2.

Cx is taken from an AC current into x with S_az, S_park and S_fb open, less the currents into Cin
and Cf, with Cu from a lone unit capacitor at the same corner. Cx is flat at 41.1 to 41.2 fF from
3 to 30 MHz at tt and falls to 24.5 fF at 1 GHz, so it is taken at 10 MHz. The device-parameter sum
that the deck used before gives 17.7 fF, because it left out the switches' gate overlaps and the
plates' parasitics. The difference moves the autozero weight by 1.2%.

.. list-table:: ``noise`` bench, uV rms at the column
   :header-rows: 1

   * - Corner
     - column_uv
     - column_unweighted_uv
     - az_uv
     - amp_uv
     - cx_ff
   * - tt
     - 214.5
     - 254.3
     - 167.0
     - 134.7
     - 41.2
   * - ss_cold
     - 196.3
     - 235.8
     - 152.0
     - 124.3
     - 41.4
   * - ss_hot
     - 222.0
     - 268.8
     - 171.7
     - 140.7
     - 39.6
   * - ff_hot
     - 240.2
     - 282.2
     - 187.8
     - 149.9
     - 40.6

The row is met at the four corners, with 4% to spare at ff_hot. On the drawn core's extraction
the same bench gives 216.3, 197.9, 223.6 and 242.1 uV at tt, ss_cold, ss_hot and ff_hot, with
Cx at 60 to 61 fF (scratch copy of ``signoff/lemcds.toml`` with the core's layout key). Two scratch variants of the deck at
ff_hot show what each change is worth:

- Gate following the diode (``Lhold`` shorted): 303.4 uV weighted, 345.7 uV unweighted.
- Photodiode held by an ideal source (``Go_diode`` at 1 S): 237.4 uV, so the floating diode costs
  2.8 uV, less than the 7 uV first estimated.

The row is met, so the input pair's gate area is not changed. To show what that lever is worth,
scratch copies of the cells with a longer input pair (W scaled with L, so the current density stays)
ran the noise and settle benches at ff_hot. The OTA cell itself is unchanged.

.. list-table:: Input pair length at ff_hot (scratch cells)
   :header-rows: 1

   * - Input pair (each of four)
     - column_uv
     - settle error_mv
     - out_slope_uv_per_us
     - cx_ff
   * - 4.53 um by 0.26 um (drawn)
     - 240.2
     - 0.306
     - -76
     - 40.6
   * - 6.97 um by 0.40 um
     - 231.2
     - 0.421
     - -105
     - 69.8
   * - 8.71 um by 0.50 um
     - 230.6
     - 0.512
     - -128
     - 94.5

The flicker saving stops near 0.4 um, while the gate overlap's leakage into x keeps growing, and
0.5 um misses the settle row.

Level shifter at power-up
-------------------------

- Seen: with vdd at 0 V and vpix ramped in 20 ns, both ``lshv`` latches stopped at mid-level and
  their output inverters drew 95 uA from vpix at tt and 162 uA at ff_hot (``lshv_powerup`` bench
  on the old cell). At ff_hot a 100 ns ramp still drew 146 uA.
- Cause: without vdd both pull-downs are off, and the cross-coupled PMOS pair has no way to pull its
  low side down, so it keeps whatever levels the ramp coupled onto it.
- Fix: an hv NMOS (0.3 um by 0.45 um) from ``follow`` to vss, its gate on ``inverted``, settles the
  latch with out low. It only adds to the input's own pull-down of ``follow``, so it carries no
  standing current. Its gate slowed the falling output edge by 5%, so ``Xup_inverted`` went from
  0.30 to 0.33 um.

.. list-table:: ``lshv`` bench before and after, rise and fall in ns
   :header-rows: 1

   * - Corner
     - Old cell
     - New cell
   * - tt
     - 0.653, 1.111
     - 0.661, 1.121
   * - ss_cold
     - 0.964, 1.425
     - 0.959, 1.446
   * - ss_hot
     - 1.020, 1.658
     - 1.027, 1.678
   * - ff_hot
     - 0.522, 0.999
     - 0.534, 1.005
   * - ss, 0 C, 1.08 V, vpix 3.6 V
     - 1.129, 1.374
     - 1.151, 1.400

The old cell ran from a scratch copy of the cells with ``lshv.spice`` taken from the last commit.
The new bench ``lshv_powerup`` ramps vpix in 20 ns and in 100 ns with vdd at 0 V, averages the vpix
current of both shifters (rst and sel with their row loads) from 1.5 to 2.9 us, and then brings
vdd up and checks that both shifters switch. The new project row ``lshv_powerup_current`` holds
``ipix_ua`` to 1 uA.

.. list-table:: ``lshv_powerup`` bench, new cell
   :header-rows: 1

   * - Corner
     - ipix_ua (20 ns)
     - ipix_slow_ua (100 ns)
   * - tt
     - 1.7e-6
     - 1.7e-6
   * - ss_cold
     - 3.6e-8
     - 3.6e-8
   * - ss_hot
     - 3.6e-6
     - 3.6e-6
   * - ff_hot
     - 1.2e-4
     - 1.2e-4

Crossings
---------

Each block's shortest bench ran once at the crossings that the specification's ranges allow, from
the scratch configuration with four extra corners:

- ``x_ss_cold_hv``: ss, 0 C, vdd 1.08 V, vpix 3.6 V, wcs passives.
- ``x_ff_hot_low``: ff, 70 C, vdd 1.08 V, vpix 3.0 V, bcs passives.
- ``x_ss_bcs``: ss transistors with bcs passives, 27 C, 1.2 V, 3.3 V.
- ``x_ff_wcs``: ff transistors with wcs passives, 27 C, 1.2 V, 3.3 V.

Every block worked and met its rows at every crossing, so nothing was mended and no row was added.

.. list-table:: Crossings
   :header-rows: 1

   * - Bench, figures
     - x_ss_cold_hv
     - x_ff_hot_low
     - x_ss_bcs
     - x_ff_wcs
   * - pixel, col_step (mV) and col_settle_us
     - 98.2, 0.184
     - 95.1, 0.139
     - 96.4, 0.138
     - 97.6, 0.171
   * - pixel, hv_gate_max (V)
     - 3.63
     - 3.02
     - 3.33
     - 3.32
   * - lshv, rise_ns and fall_ns
     - 1.151, 1.400
     - 0.692, 1.265
     - 0.761, 1.260
     - 0.584, 1.015
   * - lshv_powerup, ipix_ua
     - 5.9e-8
     - 7.8e-5
     - 2.0e-7
     - 1.8e-5
   * - bias, bias_us and iref_ua
     - 0.317, 3.60
     - 0.396, 6.25
     - 0.164, 5.27
     - 0.262, 4.54
   * - tgate, r_max_kohm and r_vcm_kohm
     - 16.8, 0.815
     - 1.49, 0.517
     - 4.15, 0.476
     - 1.14, 0.361
   * - trackbias, margin_v
     - 0.095
     - 0.218
     - 0.150
     - 0.396
   * - trackbias, pm_amp_deg and pm_az_deg
     - 85.7, 69.0
     - 77.9, 61.7
     - 81.1, 65.3
     - 81.3, 64.3
   * - ota, gain_db
     - 76.7
     - 73.1
     - 75.0
     - 76.2
   * - colload, iref_settle_pct and sink_ua
     - 0.52, 3.81
     - 0.34, 6.51
     - 0.60, 5.47
     - 0.51, 4.82
   * - gain, cds_gain
     - 1.9994
     - 1.9991
     - 1.9993
     - 1.9994
   * - settle, error_mv
     - 0.0047
     - 0.236
     - 0.018
     - 0.131
   * - loop, pm_deg and bw_mhz
     - 72.1, 4.81
     - 64.8, 5.85
     - 68.9, 5.77
     - 67.8, 4.17
   * - noise, column_uv
     - 196.9
     - 239.0
     - 227.7
     - 202.8

The tightest case is the replica stack at ``x_ss_cold_hv``, with 95 mV of margin_v, the same corner
of process, temperature and vdd as ss_cold.


Wake figure
-----------

- Seen: ``wake.settle_us`` printed 0.61 us at ss_cold, while out first stays within 0.5 mV of its
  own final value about 1.48 us after pd release there.
- Cause: the figure compared the readout from power-down with the same readout taken awake, so the
  amplify settling, the same in both, cancelled.
- Fix: ``settle_us`` is now the time from pd release until out stays within 0.5 mV of its own
  final value, and the old comparison is printed as ``match_us`` with a project row of its own
  (``wake_match``, at most 2 us), so the later of the two is judged. The extracted core gives
  1.42 to 1.50 us for ``settle_us`` and 0.51 to 0.61 us for ``match_us`` over the four corners
  (scratch copy of ``signoff/lemcds.toml``, ``--samples 0``).

Cosimulated sequencer out of step
---------------------------------

- Seen: with the drawn core's extraction, the power bench at tt and the column bench at ss_hot and
  ff_hot stopped with "Timestep too small" on the logic supply, after d_cosim's "XSPICE time is
  behind vtime" at a clock edge.
- Cause: the Verilated sequencer cannot step back. When ngspice rejects a time step across a
  clock edge after the sequencer has moved on, the two disagree on the time of the edge. The
  schematic took other steps and missed it by chance.
- Fix: the cosim benches hold the time step to 1 ns. Both benches then ran at the four corners on
  the extraction (45 s for the column bench). The warning still appears in some runs without
  harm, and is watched in the run logs.

Probes of the core's inner nets on its extraction
-------------------------------------------------

- Seen: the loop deck on the extracted core stopped with "vector xopen.xcds.xcore.xota.tail is not
  available".
- Cause: signoff maps a probe such as ``xcore.xota.tail`` onto the extraction's flat net
  ``xcore.xota_tail`` only below an instance of the core that the deck itself places. The open
  column placed the core two subcircuits down.
- Fix: ``lemcds_column_open`` is split into ``lemcds_pixel_side`` (bias and pixel side) and the CDS
  stage, and the open-column include places ``lemcds_pixel_side`` and the core side by side. The
  measurement reads ``xota_tail`` as ``tail``. The loop and noise benches then ran at the four
  corners on the extraction.

Schematic loop bench and the signoff netlist
--------------------------------------------

- Seen: the first ``loop_schematic`` command bench was refused, because it never read
  ``$SIGNOFF_NETLIST``.
- Fix: the bench holds the OTA (``cell = "ota"``), which has no layout of its own, and takes the
  OTA's netlist from signoff and the other cells' schematics from ``cells/``.

Drawn core: OTA and tracking-bias rows
--------------------------------------

The OTA region of ``layout/core.py`` is drawn from single-finger PCells, abutted wherever two
neighbours share a diffusion net. Figures are from ``signoff run`` with ``--only drc,lvs`` on a
scratch copy of ``signoff/core.toml`` whose cell holds only the OTA and trackbias (Cc left out),
unless another run is named.

Sink fingers that the PCell cannot contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: M15 and M16 (w 2.34 um, ng 11) and M17 (w 0.852 um, ng 4) come to 0.213 um a finger.
- Cause: the kit's nmos PCell draws no contacts on a finger under 0.3 um that is not a multiple
  of 10 nm.
- Fix: W and L are kept. M15 and M16 are drawn as six 0.39 um fingers and M17 as two fingers, and
  ``cells/ota.spice`` carries ng 6 and ng 2 with the reason. The sinks' pairs sit in one row in
  the order A B A C B A B (C is M17), with dummies at both ends. An exact common centroid needs an
  even number of pairs for each sink.

M17 width off the drawing grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: two 0.426 um fingers gave off-grid Activ and GatPoly in the kit's DRC.
- Cause: 0.852 um is no multiple of the kit's 5 nm grid, whatever the finger count.
- Fix: M17 is drawn as two 0.425 um fingers, and the schematic now carries w 0.85 um, so the two
  agree exactly.

Off-grid shapes and pSD notches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first OTA region gave about 10,000 off-grid markers and seven pSD.b markers (space
  0.31 um).
- Cause: row origins and via centres were computed sums, not snapped to 5 nm, and the separate
  PMOS segments of a row (dummies, cascodes) left pSD gaps under 0.31 um.
- Fix: every placement and rectangle is snapped to the 5 nm grid, and one pSD rectangle covers
  each PMOS row. The OTA region then passed DRC with no marker and LVS matched.

Other finger changes
~~~~~~~~~~~~~~~~~~~~

- The input pair units (M1A to M2B) are drawn as two 2.265 um fingers round their own drain, so
  that the units of the A B B A row share their tail diffusions. ``cells/ota.spice`` carries ng 2.
- M12 is drawn as six 0.4 um fingers beside M11 (0.4 um), and carries ng 6.

Wire load of the first floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first OTA region put 55 to 87 fF of wiring on f1, f2, n1 and n2 (``signoff
  extract`` of the region), against 4 to 6 fF in the estimated wire loads. Up to 28 fF of it was
  coupling between f1 and f2 and between n1 and n2.
- Cause: every net had its Metal3 spine at the far right of the rows, so each track ran up to
  80 um beside its neighbours, and the clamps and M9 sat far from the nodes they serve.
- Fix: each spine stands where its tracks need the least extension, the sinks' row sits right
  under the input pair, the clamps sit beside the mirror, M5 starts under the input pair, and an
  empty track level or a bias track separates f1 from f2 and n1 from n2. The region now has
  (extraction, wiring to every other net): n1 22.5 fF, tail 14.7 fF, f1 11.8 fF, f2 10.9 fF,
  n2 7.9 fF, nz 3.4 fF.
- With these values in place of the estimated wire loads (nb 41 fF and vg12 23 fF too), the
  schematic loop bench (``loop_schematic`` through a scratch configuration) gave a phase margin
  of 67.4 deg at ss_cold, 64.3 deg at tt and 61.5 deg at ff_hot, against 70.2, 66.8 and 63.8 deg
  with the estimates, all in autozero. The specification asks for 55 deg.

Finger counts in the schematic figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new finger counts alone (estimated wire loads, schematic, ``loop_schematic`` and ``ota``
benches through scratch configurations that differ only in ``cells/ota.spice``):

======== ================== ================== ============= =============
Corner   Phase margin, old  Phase margin, new  OTA gain, old OTA gain, new
======== ================== ================== ============= =============
tt       64.9 deg           66.8 deg           75.3 dB       75.5 dB
ss_cold  61.8 deg           70.2 deg           76.9 dB       76.6 dB
ff_hot   66.3 deg           63.8 deg           73.0 dB       73.4 dB
======== ================== ================== ============= =============

Four fingers of 0.585 um for M15 and M16 would give an exact A B C B A centroid and a shorter
row, but the OTA gain fell to 71.4 dB at ff_hot, so six fingers were kept.

Labels for probes of inner nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the layout matches the schematic, the extraction takes its net names from the schematic,
so ``v(xcore.xota.n1)`` reaches net ``xota_n1``. Under a layout fault the names come from the
labels in the top cell. With the OTA region, a probe deck (``v(xcore.xota.n1)``,
``v(xcore.xota.tail)``, ``v(xcore.vg12)`` at tt) and one Metal1 strip removed from the layout:

=================== =========================================
Label text          Probe of the faulty extraction
=================== =========================================
``n1``              fails, ngspice finds no ``xcore.xota_n1``
``xota/n1``         reaches the net
``xota_n1``         reaches the net
``xota.n1``         reaches the net
=================== =========================================

The core labels the OTA's inner nets by their schematic path (``xota/n1``, ``xota/n2``,
``xota/f1``, ``xota/f2``, ``xota/tail``, ``xota/nz``), and the core's own nets by name (``f``,
``vg12``).

This holds where the deck itself places the core (``Xcore ... core``), which the open-column
decks now do (see "Probes of the core's inner nets on its extraction" above). Nets of the core's
own level (``f``, ``vg12``) keep their path and are reached.

Drawn core: capacitor row and switches
--------------------------------------

- Seen: the kit's KLayout deck (``run_drc.py``, tables metal1 and metaln, one thread) passed two
  0.5 um Metal2 lines 0.23 um apart over 5 um, two 0.5 um Metal1 lines 0.21 um apart, and two
  11 um Metal2 lines 0.5 um apart over 12 um. It flagged M2.e for a 0.5 um line beside a 0.2 um
  line at 0.23 um. The first cut of ``layout/rules.py`` also counted no violation for the wide
  pairs, which its tests caught.
- Cause: M1.e, M1.f, Mn.e, Mn.f and TM2.bR check the metal against its own wide part. Each wide
  line is in both inputs, and with shielding on it hides the facing line from itself. The
  same check in klayout.db gives no marker with shielding on and both markers with it off.
- Fix: ``layout/rules.py`` runs the separation with shielding off and merges the two markers of a
  pair into one violation. Its tests draw pairs on both sides of each limit. The kit's own DRC
  still lets such pairs through, so the project's count is the check that holds them.

Via stack pads below the minimum area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first DRC of the capacitor and switch block alone (``signoff run`` on a scratch
  configuration, ``--only drc,lvs``) gave M2.d, M3.d and M4.d at every via stack that passes a
  metal without a wire on it.
- Cause: the ``via_stack`` PCell draws 0.29 by 0.2 um pads on the metals in between, 0.058 um2
  against 0.144 um2.
- Fix: the block draws a 0.4 um square pad on each of those metals. The risers of the assembly
  that reach the block's x, nz and ota_out points needed the same pads.

Gate contact notch
~~~~~~~~~~~~~~~~~~

- Seen: Gat.b (0.18 um) at every enable inverter, between the gate end and its contact pad.
- Cause: the poly neck from the 0.26 um gate to the 0.3 um pad was 0.13 um wide, which left a
  0.17 um notch on each side.
- Fix: the neck is as wide as the gate it serves.

TopMetal1 notch beside the x lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: TM1.b (1.64 um) at the S_park via pad.
- Cause: the pad stood 1.33 um from the x lane below the bar that joins them.
- Fix: the first pad is joined to the lane over its whole height.

Switch row drawn at the wrong height
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the assembled core failed DRC with about 40 errors in the OTA region (NW.e, pSD.d,
  Gat.f and others near y = 14 um) and LVS, while the block alone was clean.
- Cause: ``draw_switch`` received the block's x offset but used its row heights as absolute
  values, so the switches sat 48 um below the rest of the block. The block alone was always
  drawn at the origin, where the error cannot show.
- Fix: the switch takes both offsets. The scratch script now draws the block at (0, 0) and at
  (13.7, 46) um and compares every layer after the shift.

Block bench figures in Python
-----------------------------
No design failure was met. Every block bench passes its guards at tt and ff_hot before and after
the move. Two findings concern the measurements themselves.

Rounded meas results
~~~~~~~~~~~~~~~~~~~~

- Seen: figures built from ``meas`` results differ from the Python ones in the fourth or fifth
  digit (``lshv`` rise_ns 0.661 against 0.66121, ``colload`` col_slope_uv_per_us -3.25 against
  -3.0211 at ff_hot, ``pixel`` col_settle_us 0.13939 against 0.13932 at ff_hot).
- Cause: ngspice stores a ``meas`` result with seven significant digits (a ``find`` of
  1.234567891 reads back 1.234568). A time near 1 us keeps 1 ps, a column level near 1.75 V keeps
  1 uV. The 4 us slopes of ``colload`` are quantized to 0.25 uV/us, and the pixel's rounded
  col_final shifts its 50 uV settling band by up to 1%. With col_final and t_rst_end rounded the
  same way, the Python code gives the old 0.139393 us exactly.
- Fix: the Python figures read the waveforms at full precision.

Other differences of the old computation:

- ``bias_us`` took the last sample outside the 1% band, up to one time step (1 ns) early. The
  Python figure interpolates the entry into the band, as ``wake.bias_us`` in measure_settle.py does.
- ``meas avg`` is not the trapezoid rule over its window. On a piecewise-linear ramp whose mean
  over 0.25 to 0.95 us is 0.921, it gave 0.941 with the window end moved to the next sample.
  The Python averages use ``measure.average``. Only ``pixel.pd_vpix_na`` moved in its fifth digit.
- The bias deck printed pd_na even when the unit current failed its window. The Python guard now
  withholds every figure, pd_na included. The trackbias deck printed the amplify-phase figures
  when only the autozero case failed its checks, and now prints none.

Reference current at the fall of park
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``colload.iref_settle_pct`` moved from 0.65787 to 0.66141 at ff_hot, although the
  reference current is settled.
- Cause: the figure samples the reference at the crossing of park through vdd/2, which lies on
  the switching glitch of the park edge. The current dips by 4.2% within 0.2 ns of the crossing,
  so the 0.45 ps rounding of t_park moves the figure by 0.0035 percentage points. One nanosecond before the
  edge, the reference is within 0.001% of its final value. The 0.61 to 0.66% that the row reads is
  the glitch, not the settling, and depends on where the time steps fall.
- Fix: the reference is read 5 ns before the crossing, before the edge starts. The row then reads
  2e-7 to 2e-6% over the four corners (``colload`` bench, schematic). In that bench the reference
  is within 0.14% of its final value 0.1 us after pd release and within 0.012% after 0.2 us at
  ss_hot.

Sequencer reset during the pixel reset pulse
--------------------------------------------

The ``column`` bench now runs six rows. The sequencer's rst_n falls in the middle of row 5's
pixel reset pulse and rises 2 us later, and row 6 reads the same flash as row 4.

- Seen: on the first sequencer, rst_n took rst, sel and pd to their sleep values on one edge.
  The photodiode then ended within 0.2 mV of where the staged order below leaves it (scratch deck,
  tt, extracted core), so the one-edge reset did no harm at tt. Nothing held the order, though:
  pd reaches the column through a buffer and rst and sel through the level shifters, so a slower
  shifter would let the park pull the column down under a pixel still in reset.
- Fix: rst and valid fall as soon as rst_n is asserted. A flop set by rst_n stops the row on the
  next clock edge, and the state and the other outputs reach sleep through a two-flop synchroniser
  on the third edge. The new project row ``reset_order`` holds the time from the fall of the pixel
  reset to the fall of sel to at least one clock. It reads 149.3 ns at every corner.
- Seen: the first synchronised version let the row run on for two clocks after rst_n, so az_early
  and az could still fall and a row could even begin (sequencer testbench, reset 10 ns before the
  fall of az_early). The stop flop above fixed it.
- Seen: row 6's signal level was 12.7 mV below row 4's at tt, so it read 25 mV lower at out. The
  pixel's soft reset is still rising at the end of the pulse (11 mV over its last 50 ns at tt), so
  a cut pulse leaves the next frame's reset level lower. This is the input that the column sees,
  and no reset order can restore it.
- The new project row ``reset_next_row`` therefore reads row 6 against row 4's gain at row 6's
  own column step. It gave 0.056, 0.063, 0.140 and 0.139 mV at tt, ss_cold, ss_hot and ff_hot,
  with x at 126 mV or above. ``reset_next_sig_shift_mv`` prints the shift of the signal level.

Planted fault in a block that moves the model
---------------------------------------------

- First choice: the bias's start-up pull-down (``Xstart``) drawn at l = 40 um instead of 4 um. The
  bias block bench at ss_cold gave bias_us 0.64 us against 0.32 us. That moves the model's wake
  delay, but stays far under the 2 us row, so no row would catch it.
- Kept: the column load's hold switch with its gate on park instead of park_b. The sink gate then
  follows the diode through the row, the bias reference's noise no longer cancels, and the noise
  bench gave 309.6 uV at ff_hot (351.4 uV unweighted) against the row's 250 uV. The model's noise
  parameter moves with it.

Sequencer through the stock flow
--------------------------------

- Seen: ``report_worst_slack -corner slow`` stopped with STA-0562 in this OpenROAD, whose OpenSTA
  names corners scenes.
- Fix: the final-report hook (``flow/corners.tcl``) runs ``report_checks -path_delay max|min
  -scenes NAME -format slack_only`` for each corner, and the parser takes the worst group, so
  recovery and removal count as setup and hold.
- The flow's own ``make drc`` (run once, outside the bench) lists only global density and fill
  coverage, because the block has no metal fill. Nothing judges it.

Model and logic benches in Icarus
---------------------------------

- Seen: ``column_model #(.PARAMS(PARAMS))`` stopped elaboration with "Unable to bind variable
  `PARAMS'". Icarus 13 binds only a literal to a ``string`` parameter of an instance.
- Fix: the testbenches leave PARAMS at its default, and vvp runs in the folder that holds
  ``column_model.params``. The model bench and the logic bench copy the file there.
- Seen: a runtime error ("VVP ERROR: %cmp/u operand width mismatch") printed on every line while
  vvp still exited 0.
- Fix: ``benches/logic.py`` and ``benches/model.py`` treat an error line as a failed run as well as
  a non-zero exit, and print no figure for it.
- Seen: the first settling fit of the model returned tau 57.9 ns on a synthetic step of 25 ns,
  because its coarse grid of slew rates let a longer tau make up for a faster ramp.
- Fix: a finer first grid and six refinements. Every synthetic case comes back within 3%.
- Seen: the replay of an ff_hot readout stopped with "time goes back", because the stimulus gave
  times to 0.1 ps against the testbench's 1 ps.
- Fix: the stimulus writer rounds every instant to 1 ps.
- Seen: signoff maps probes of the core's inner nets onto the extraction's flat names only in its
  own decks, not in a command bench's copy of a deck.
- Fix: ``benches/model.py`` maps ``xo_core.xota.`` to ``xo_core.xota_`` itself when the netlist
  holds the extraction.

Start testbench at power-up
---------------------------

- Seen: with the synchronised reset, ``tb/sequencer_start_tb.sv`` reported az_early rising 0 ns
  after valid fell, at 25 ns. Both outputs leave X on the first clock edge in reset, and the
  check took that as the end of a row.
- Fix: the check counts only after the first fall of pd.

Tracking against a fixed resistor
---------------------------------

- Seen: ``make compensation`` (schematic loop bench, four corners) gave R12 gm6 from 1.66 to 1.76
  for the tracking M12, 1.68 to 2.54 for the same M12 with its gate on vdd, and 1.57 to 1.69 for
  a fixed rppd of the same conductance at tt. The autozero phase margin spread 6.4, 14.5 and
  2.6 deg, and the worst amplify case 3.8, 15.3 and 7.8 deg.
- Cause: the constant-gm bias on rppd already makes 1/gm6 follow the kit's resistor, so a fixed
  rppd tracks nearly as well. The built R12 gm6 also moves with the output level (1.79 to 1.60
  at tt from out 0.30 to 0.80 V), because M12's source sits on V_GS6 while vg12 stays fixed.
- Nothing was changed. Every variant keeps at least 61 deg, and the datasheet states the
  comparison.

Held gate wire load
-------------------

- Seen: at a final reading of the netlists, ``colload``'s held gate, which runs from the hold
  capacitor along the five sink gates, had no estimated wire load.
- Fix: 3 fF of cparasitic on ``hold``, beside the 0.30 pF hold capacitor.

OTA gain read low
-----------------

- Seen: the ``ota`` bench gave 75.6 dB at tt, where the same deck with a choke in place of its
  servo resistor gives 77.5 dB, as two public SG13G2 OTA testbenches do (the loop-gain bench of
  the JKU analog course and the open-loop bench of the IHP LDO example's OTA). Copies of each
  corner's run deck with the old resistor read 1.67 to 2.74 dB below the choke.
- Cause: the 1 MOhm servo resistor from out to inn loaded the OTA's output resistance of about
  245 to 350 kOhm.
- Fix: inn is held through a 1 MH choke, as the loop deck holds x, and the gain is read at 10 Hz,
  where the choke costs under 0.001 dB. The bench reads 77.48 dB at tt and 75.14 dB at ff_hot.

Heavy line in the loop deck
---------------------------

- Seen: a deck cannot change the subcircuit of an instance, so the heavy line cannot replace the
  open column's own line by name. Taking the bench's line to zero pixels and joining
  ``column_line_heavy`` beside it gave 2.3 pA of line leakage instead of about 33 pA, because
  ngspice accepts m=0 without scaling the device as expected.
- Fix: the last case of the loop deck sets the defaults of ``column_line`` to the heavy line's
  values with ``alterparam`` and a ``reset``. A copy of the deck with ``column_line_heavy``
  written into the netlist gave the same phase margin (60.924 deg at tt).
- Seen: the ``reset`` that applies the new values reloads the circuit and drops the deck's
  ``option gmin=1e-15`` and every earlier ``alter``.
- Fix: the heavy case runs last and sets both again.

Saturation bounds on the extraction
-----------------------------------

- Seen: the loop bench's margins against its fixed saturation bounds give M14 17.6 mV at ss_cold,
  while the schematic's own V_DSsat gives it 73.4 mV there (``loop`` and ``loop_schematic``).
- Cause: each fixed bound is the largest V_DSsat over the corners, which is at ff_hot for every
  device, and V_DSsat is about 50 mV lower at ss_cold. The node-based V_DS of the extraction agrees
  with the schematic's device lines within 2 mV at every case and corner.
- Nothing was changed. Both figures are printed, and a margin row must say which one it judges.

DRC of wide lines
-----------------

- Seen: a test layout with two 0.5 um Metal2 lines 0.23 um apart over 5 um (M2.e asks 0.24 um)
  and two 0.4 um Metal1 lines 0.20 um apart (M1.e asks 0.22 um) gave no error from the kit's
  KLayout main deck (flat, back end only) or from its maximal deck. ``layout/rules.py`` counts
  both.
- Cause: the deck's Metal1 rules take the space from each metal to its own wide part
  (``metal1_drw.sep(m1_e_l1, ...)``) with KLayout's shielding on, so the wide line shields the
  pair from itself.
- Fix: none in the kit. The project's count stands in and judges the core (``wide_metal_spacing``),
  and ``signoff/pending`` keeps the gap open as a tool row. The LU.b measurement left
  ``layout/rules.py``, because signoff's DRC runs the kit's LU.b.

Column at the sample
--------------------

- Seen: the first guard of the late-sample run found the late column still moving 1.07 mV at tt
  just before its own sample.
- Cause: the az_early edge couples through Cin into the follower and pulls col down by 0.8 to
  1.3 mV in the last 0.2 ns before the crossing, in both runs alike.
- Fix: both runs read the column 1 ns ahead of their own crossing, where they agree to 0.1 uV
  before the first sample. Reading at the crossing itself gives 0.0614 mV against 0.0627 mV at
  ss_cold.
- Seen: when all three flash rescales of the settle deck miss the step's tolerance, ``i_flash``
  holds a flash that never ran.
- Fix: the deck keeps the flash of its last run, and the late run uses it.
- Seen: a 2 pF, 479-pixel line is sampled 0.287 mV short at ss_cold (0.515 mV at out), against
  0.25 mV (scratch copy of the settle deck with ``column_line`` parameters, swept with
  ``signoff sim --at``). The benches' own line gives 0.063 mV at ss_cold and 0.080 mV at ss_hot.
- Nothing was changed in this release. The heaviest line that holds is 1.83 pF of wire with 439
  idle pixels (0.246 mV at ss_cold, 0.216 mV at ss_hot), and the datasheet states it. The heavy
  line holds at ss_hot (0.236 mV), tt (0.080 mV) and ff_hot (0.006 mV).
- At ff_hot the figure is mostly the settled column's slow fall, about 3 uV/us, over the 3 us
  between the samples, which CDS removes.

Longest hold, corrected
-----------------------

- Seen: the README stated that the held sink gate keeps the settle figure for 32 us after park
  falls. That figure counts the held gate alone. At ff_hot out drifts 56 uV/us from the leakage
  into x, so it has moved 0.5 mV 9.0 us after valid.
- Fix: the settle bench prints ``hold_us``, the time for 0.5 mV at the output's own slope, per
  corner (9.0 us at ff_hot, 57 us at tt, 60 us at ss_hot, 269 us at ss_cold), and the docs state
  it. A slope under 1 uV/us is below what the 2 us window resolves, and is printed as 500 us, a
  lower bound.

Supply ripple bench
-------------------

- Seen: the first supply run printed only a guard, with the final out at 0.0139 V against
  0.2956 V.
- Cause: ``benches/include/supplies.spice`` also holds the vcm and vref references. Leaving it
  out, so that the deck could carry rippled sources, left vcm at 8 mV.
- Fix: ``benches/supply.sp`` carries its own rippled vdd and vpix and repeats the two reference
  lines.
- Seen: out at valid is linear in a small ripple, so four phases sample c + a cos phi + b sin phi.
  At tt the worst of the four vpix phases is 10.4 mV, while the fitted sine peaks at 11.5 mV.
- Fix: the bench also prints the worst over any phase from that fit (``vpix_any_phase_mv``).
- The vpix figures are the pixel's, not the CDS stage's. The soft reset follows vpix during the
  reset pulse and moves the column step by about 5 mV for 10 mV of ripple, which the stage
  amplifies by 2. The vdd figures (tens of microvolts) are near the solver's tolerance, 30 uV on
  0.3 V at reltol 1e-4, and are best read as under 0.07 mV.

Deck traps met with the new runs
--------------------------------

- Seen: after the ``reset`` that applies the late run's parameters, the settle deck saved every
  node again, because ``reset`` drops the save list.
- Fix: the late run saves its nodes again after the ``reset``. ``benches/model.py`` counts the
  settle deck's save list to rewrite it, so the late run lists the same nodes in another order.
  The flash loop's second and third runs still save every node, because a save after their
  ``reset`` would change that count.
- Seen: ``wrdata supply_vdd_$angle.dat`` stopped with "no such variable", because ngspice reads
  ``$angle.dat`` as one name.
- Fix: the supply deck writes ``{$angle}``.

Emptied photodiode below ground
-------------------------------

- Seen: the first stress run at tt, with the rst driver's low level on vss, took the photodiode
  to -0.41 V under a 101 fC flash. The reset device held 3.71 V from drain to source and the
  follower 3.71 V from gate to drain for 23.7% of the 10 us row, until the next reset. The column
  bench's over-range row, once its flash was raised from 40 to 100 nA for 1 us, showed -0.38 V at
  tt and -0.46 V at ss_cold.
- Cause: once the photodiode is empty the flash pulls its node below ground until the reset
  device's source junction conducts, and it recovers only about 55 mV per decade of time. No
  device length helps, because 3.3 V is the rating at 0.5 um.
- Fix: ``cells/lshv_rst.spice`` drives rst with vdd as its low level, its output NMOS source on
  vdd (anti-blooming). The reset device stays off for every in-range level and clamps an emptied
  photodiode at 0.53 V at tt, 0.35 V at ss_cold, 0.39 V at ss_hot and 0.71 V at ff_hot
  (``stress`` bench, ``diode_clamp_v``).
- It leaks nothing in range. Scratch pairs of runs that differ only in the rst driver gave the
  same CDS gain to five digits and a dark level 0.2 to 0.6 uV apart (``gain`` bench at tt,
  ss_cold and ff_hot), and the row after the emptying flash reads at the same gain as row 2
  (``cycle_gain_row4`` 1.9900 against 1.9901 at tt, ``column`` bench).
- The reset gate now falls by vpix - vdd instead of vpix, so less charge feeds through onto the
  photodiode, and the pixel bench's reset and signal levels rose by 15 to 19 mV at every corner.
  CDS removes it, and the column step moved by under 0.3 mV.

Slow fall of the rst driver
---------------------------

- Seen: ``lshv`` with only its output NMOS source moved to vdd fell 29% slower than ``lshv``, and a
  wider output NMOS made it 37% slower (scratch sweep of the ``lshv`` block bench).
- Cause: the NMOS conducts only once the latch node ``inverted`` passes vdd plus its
  body-biased threshold, about 2 V, and that node is charged by the latch's weak pull-up. A wider
  NMOS only adds gate capacitance there.
- Fix: the output PMOS is 0.3 of ``lshv``'s width, because the swing is only vpix - vdd. Both
  edges stay within 10% of ``lshv``'s on the same load (``lshv`` bench, ``rst_rise_ns`` and
  ``rst_fall_ns``).
- Not fixed: at each fall of rst_hv the node rises 45 to 80 mV above vpix for about 0.6 ns, and at
  each rise it dips 60 to 126 mV below vdd, through the output devices' gate-drain capacitance.
  This raised the column bench's ``hv_gate_max_v`` (the raw peak of the pixel's gates) from 3.33
  to 3.38 V at tt and from 3.62 to 3.68 V at ff_hot. It lasts well under the 10 ns that the stress
  bench holds a level for.

Level shifter at L 0.5 um
-------------------------

- Seen: every sg13_hv NMOS of ``lshv`` and its output PMOS carry vpix across their oxide. With L
  and W both scaled from 0.45 to 0.5 um, both edges slowed by 10 to 12% (tt rise 0.661 to
  0.731 ns, fall 1.120 to 1.250 ns, ``lshv`` bench).
- Cause: the pull-downs see only vdd on their gates, and the longer channel's higher threshold
  takes a larger share of it. The larger output inverter also loads ``inverted``, which the weak
  pull-up charges on the fall.
- Fix: the widths of the pull-downs, pull-ups, output inverter and input inverter were swept at
  tt, ss_cold and ff_hot (scratch copy of the block bench). The chosen sizes (pull-downs 3.4 um,
  pull-ups 0.445 and 0.405 um at L 1 um, output 0.95 and 1.9 um, input inverter 0.8 and 1.6 um)
  keep the pull-down to pull-up ratio above the old one, for ss, 0 C, vpix 3.6 V, and hold both
  edges within 2% of the 0.45 um shifter's: rise 0.658, 0.953 and 0.530 ns against 0.661, 0.959
  and 0.533 ns at tt, ss_cold and ff_hot, fall 1.124, 1.470 and 0.994 ns against 1.120, 1.446 and
  1.005 ns.
- ``lshv_rst`` takes the same input stage and latch.

Pixel at L 0.5 um
-----------------

- Seen: the reset device, the follower and the select each see more than 3.0 V at vpix 3.6 V.
  With W and L both scaled by 1.11, the follower's gm at 5 uA stayed within 1.5% (scratch DC
  sweep), but the select's on-resistance rose by 4.4% at tt and 7.0% at ss_cold, and the column
  on a 1.83 pF, 439-pixel line was sampled 0.266 mV short at ss_cold, over the 0.25 mV of
  ``column_at_sample`` (scratch copy of the settle deck).
- Cause: the longer channel's threshold is 28 to 44 mV higher, which takes 4 to 7% of the
  select's overdrive, and the idle pixels' select drains on the line are wider.
- Fix: the select is 1.17 um wide, which brings its on-resistance within 1.5% of the 0.45 um
  device's, and the follower 1.2 um, which gives the heavy line 0.242 mV at ss_cold and 0.214 mV
  at ss_hot against 0.246 and 0.216 mV before. The gm/ID tables now hold sg13_hv at L 0.5 um in
  place of 0.45 um.
- The higher threshold lowers the column's levels: the pixel bench's signal level fell from 1.319
  to 1.279 V at tt, with the reset feedthrough change above included. Nothing downstream depends
  on the column's DC level, because the CDS stage takes it through Cin.

Kit warnings cut by ngspice's notes
-----------------------------------

- Seen: the stress bench's first run stopped on an unparsed kit warning, a line that ended in
  "Note: Starting dynamic gmin stepping".
- Cause: ngspice writes its notes to stderr and the model's warnings to stdout, and the two
  streams, read through one pipe, were cut into each other's lines.
- Fix: ``benches/stress.py`` reads stdout alone and keeps stderr in a file of its own, which it
  still scans for errors.

Device ratings left as seen
---------------------------

- At tt the emptying flash takes the follower and the select 18 to 23 mV above the 3.3 V rating
  for about 14 ns at the start of amplify (``stress`` bench, ``hv_max_empty_v``). The clamped
  photodiode leaves the follower off, so only the sink holds the column, and the step that S_fb
  closing puts on x couples back through Cin and pulls the column and the follower's source about
  40 mV below ground. At vpix 3.0 V the same event gives 3.06 V.
- The kit's check warns on the bias cell's start-up devices (``xenable``, ``xstart``) at the rise
  of pd, when the floating node between them is kicked to 1.9 V at tt and 2.6 V at ff_hot for
  under 1 ns. Held for 10 ns the same devices stay within 1.45 V, so ``lv_rating`` counts none of
  them, and ``soa_lv_warned`` prints the kit's count.

Cosimulated sequencer out of step again
---------------------------------------

- Seen: after the rst driver change, the power bench at ff_hot stopped at 1.6 us with "Timestep
  too small" on the logic supply, after d_cosim's "XSPICE time is behind vtime" at a clock edge.
- Cause: as before, ngspice rejected a time step across a clock edge after the sequencer had moved
  on. The changed netlist took other steps, and one of them met the edge.
- Fix: the power bench holds the time step to 0.5 ns. It then ran at the four corners (scratch
  copies of the deck at 0.5 and 0.8 ns passed at ff_hot, 1 ns failed again). The column bench
  keeps 1 ns and runs at every corner.

Supply ripple through the rst driver
------------------------------------

- Seen: 10 mV of 1 MHz ripple on vdd moved out at valid by 0.12 to 0.13 mV over the four phases
  (0.15 mV at the worst phase, tt), against 0.04 to 0.07 mV before (``make supply``).
- Cause: the rst driver holds the reset gate at vdd between reset pulses, so vdd ripple reaches
  the photodiode through the reset device's gate overlap and is amplified by the CDS stage. A
  scratch copy of the supply deck with ``lshv`` driving rst again gave 0.025 mV at tt.
- Kept: anti-blooming needs the low level at vdd. The datasheet states the new figure.

Short-length count at vpix 3.0 V
--------------------------------

- Seen: the planted fault (one ``lshv`` pull-down back at 0.45 um) counted at ss_cold and not at
  ss_hot, where the device held 3.00021 and 3.00022 V against the 3.0 V limit.
- Cause: at vpix 3.0 V a rail-to-rail device sits on the limit itself, so microvolts decided it,
  as they would decide the rating at tt.
- Fix: at vpix within 10 mV of 3.0 V a device counts from 3.01 V, as time above the rating counts
  from 3.31 V at tt. The fault is caught at tt and ff_hot, where the device carries 3.3 and 3.6 V.

Figures moved by the ratings work
---------------------------------

Between the last release's runs and ``signoff run signoff/lemcds.toml`` with the lengths, the
resized pixel and level shifters and ``lshv_rst`` (extracted core, schematic pixel side):

- Pixel bench at tt (``signoff sim``): signal level 1.319 to 1.279 V and column rise at wake 25.0 to 24.9 ns. The
  higher threshold of the 0.5 um devices lowers the levels, and the smaller reset feedthrough of
  ``lshv_rst`` raises them by 15 to 19 mV. The column settles after reset in 0.147 us against
  0.154 us, with the wider follower.
- ``hv_gate_max_v`` (column bench): 3.325 to 3.378 V at tt and 3.624 to 3.680 V at ff_hot, from
  the rst driver's edge overshoot (Slow fall of the rst driver).
- ``reset_next_sig_shift_mv`` (column bench): -12.7 to -21.6 mV at tt and -18.1 to -24.2 mV at
  ff_hot, and the row that judges the next row after a sequencer reset, ``reset_next_row``, 0.140
  mV at ss_hot to 0.199 mV at ff_hot (at most 0.5 mV). Scratch pairs that differ only in the rst
  driver moved it by 1.5 mV at tt, so the lengths carry most of it. The pixel reset that the
  sequencer reset cuts short leaves the photodiode further from its level with the longer reset
  device, which we did not isolate further.
- Dark level (gain bench): 1.579 to 1.540 mV at tt, 0.890 to 0.860 mV at ss_hot, 2.183 to
  2.130 mV at ff_hot. The rst driver alone moved it by under 1 uV.
- Noise estimate: 242.1 to 239.1 uV at ff_hot, from the wider follower's lower flicker noise.
- Power-down current: 0.0463 to 0.0491 uA at ff_hot, from the wider sg13_hv devices' leakage.
  Pixel supply current of the shifters without vdd: 0.118 to 0.071 nA at ff_hot, from
  ``lshv_rst``'s narrower output PMOS.
- Wake to a settled output: 1.496 us at ss_hot to 1.434 us at tt.
- Supply ripple: vdd 0.04 to 0.07 mV up to 0.12 to 0.13 mV (Supply ripple through the rst
  driver), vpix 10.2 to 10.6 mV down to 9.8 to 10.3 mV over the four phases (``make supply``).
- The column at the sample, the settling error, the gain and the phase margins moved by under 2%
  or by microvolts.

Stress measurement faults found by its tests
--------------------------------------------

- Seen: a log in which the full flash never reached its transient, followed by a complete
  emptying flash, passed the warning tally's check, and the device table counted every device of
  the core's extraction as silent, warned or not (``tests/test_measure_stress.py``).
- Cause: the check looked only at the last flash, and the table's count summed over the
  extraction instead of over its silent devices.
- Fix: a flash that starts before the previous one reached its transient now fails, and the
  count is taken over the silent devices.
