Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Each finding below was
checked against the plan, the plan was fixed, and no requirement was eased. A second set of cases
came from a later reading of the plan, and the OTA's first-stage change was made after both. A
separate review of those changes, which saw only the requirements, the plan and the netlists,
gave cases 19 to 22. The landed column was then read netlist by netlist and simulated bench by
bench (cases L1 to L8), and the plan's changes after it were reviewed by reading and arithmetic
(cases P1 to P8). A review of the drawn core and the release, with its own runs, gave cases R1 to
R11. The last column names the bench or test that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1.0 us wake and a 1.0 us reset put the first settled output 3.1 us after pd release,
       against the 2 us wake row. A wake bench that watched out in autozero would have passed.
     - serious
     - Wake 0.4 us and reset 0.4 us, amp at 0.9 us, valid at 1.9 us. The wake figure was the time
       from pd release until out stays within 0.5 mV of the same readout taken awake, which case
       L1 replaced.
     - ``wake`` bench at every corner (``settle_us``, ``match_us``); the old timing is not kept as
       a deck
   * - 2
     - A photocurrent that keeps flowing after the reset pulse ramps out by about 20 mV over the
       settling window, so a perfect core fails the settle row.
     - serious
     - The photocurrent is a flash that ends before the readout, and the column must stay within
       0.05 mV from amp + 1 us to amp + 5 us.
     - ``settle``, ``gain``, ``wake`` guards in ``benches/measure_settle.py``, with tests
   * - 3
     - A dead circuit passes: bias current 0 is within 1% of its final value, and a stuck out equals
       its own late value.
     - serious
     - Absolute windows: final out within 25 mV of vref - 2 (V_rst - V_sig), final bias current
       within 0.5 to 2 times its design value, else no figure.
     - planted fault ``tests/faults/bias_startup_open.patch`` against ``bias_startup``; guard tests
   * - 4
     - In amplify x has no DC path, so the operating point puts it anywhere and the loop figures
       mean nothing.
     - serious
     - A DC servo through a bench source holds x (a 1 MH choke in the loop and noise benches,
       because the input pair's gate leakage rules out 1 TOhm). Out and x must sit within 5 mV of
       their targets with every OTA device saturated, else no figure. .noise starts at 1 kHz.
     - ``loop`` and ``noise`` benches, ``ota`` bench
   * - 5
     - The noise bench had no DC level for the photodiode node, and a holding resistor adds the
       reset noise that the specification excludes.
     - serious
     - The photodiode node is held at the level that a transient readout in the same deck gives,
       in each phase, through a noiseless conductance (case P5).
     - ``noise`` bench (prints the signal level, guards the node within 5 mV of it)
   * - 6
     - The noise budget left out the autozero factor (Cin + Cf + Cx)/Cf, the OTA's excess noise and
       the column load, and the sampled column noise.
     - serious
     - The autozero term is the charge sampled at x with the column included, weighted with Cx
       from an AC measurement at x.
     - ``noise`` bench (``az_uv``, ``amp_uv``, ``cx_ff``)
   * - 7
     - In autozero (CL 1.8 pF) the phase margin could fall to 51 to 55 degrees.
     - minor
     - gm6 120 uS, R12 set for 1.1 pF, M12 L 2 um. The loop bench judges both phases.
     - ``loop`` bench ``pm_az_deg``, included in ``pm_deg``
   * - 8
     - S_fb's NMOS and PMOS thresholds nearly meet at ss_cold, so a narrow switch has a dead band
       near out = 0.54 V.
     - minor
     - The core tgate is sized from a sweep over 0.25 to 0.85 V at ss_cold, under 20 kOhm.
     - ``tgate`` block bench; ``loop`` bench at out = 0.55 V; ``linearity``
   * - 9
     - The level shifter's worst case (ss, 0 C, vdd 1.08 V, vpix 3.6 V) is in no corner.
     - minor
     - Added to the crossings.
     - ``lshv`` block bench, run once at that crossing (see the design notes)
   * - 10
     - At vpix 3.6 V the hv gates see 3.6 V, above the process specification's 3.3 V.
     - minor
     - The largest hv gate voltage is printed, and the README states the exceedance.
     - ``column`` bench ``hv_gate_max_v``
   * - 11
     - A bright pixel could read dark if light fell during the readout.
     - minor
     - The flash ends before the readout. The column bench adds an over-range row, then a normal
       row that must read right.
     - ``column`` bench, rows 3 and 4
   * - 12
     - The model's own noise would eat into the 1 mV agreement.
     - minor
     - The agreement runs the model with its noise off.
     - ``model`` bench (``benches/model.py`` replays the readout with ``+noise=0``)
   * - 13
     - The rising slew is I7/(CL + Cc), not I_tail/Cc.
     - minor
     - Budget corrected, I6 8 uA.
     - ``settle`` bench from power-down
   * - 14
     - The block diagram drew S_fb across Cf, which shorts it.
     - minor
     - S_fb runs from f to out.
     - ``column`` bench ``cycle_gain``
   * - 15
     - Parking the column at sleep drives the floating x below ground through Cin (towards
       -0.6 V), beside pixels holding their exposure.
     - serious
     - A switch S_park (``tgate_x``) holds x at vcm through sleep and the first 0.4 us of wake
       (sequencer output ``park``). S_az and S_ref stay closed in sleep, so out is parked at vcm
       too, and the OTA output has no power-down clamp.
     - ``column`` bench prints no gain if x falls below -10 mV after the first wake, and prints
       ``x_min_mv``; row ``summing_node_floor`` in ``signoff/lemcds.toml``
   * - 16
     - Nothing defined what ends the hold, or whether start is a pulse or a level, so one reading
       aborts rows and the other reads a freshly reset pixel again.
     - serious
     - A rising edge of start begins one row. A fall of start before valid lets the row finish with
       valid for one clock. Start held high keeps the hold, and start low after valid ends it. A
       new row needs start low first, also after reset.
     - ``tests/test_sequencer.py`` (short, long and held-through-reset start); the column bench
       uses a start shorter than the row
   * - 17
     - The wiring between the drawn core cells is in no netlist, so a 10 fF coupling from x to out
       would move the gain to 1.95 unseen.
     - serious
     - The core (OTA, tracking bias, capacitors and the four CDS switches) is drawn as one cell by
       ``layout/core.py`` and extracted as one, and every column bench simulates its extraction.
       The ota_out to out strap is the only wire of the core that is not drawn.
     - ``core_gain`` row in ``signoff/core.toml``, DRC and LVS there; ``gain``, ``settle`` and
       ``column`` rows on the extraction
   * - 18
     - The first-stage change of the OTA (PMOS cascodes over bleed sinks, a 1 uA mirror) multiplies
       any error of the sink current about eleven times in the mirror.
     - minor
     - The sinks' bias branch is four units wide. Ten mismatch seeds at tt gave 0.35 to 0.53 uA a
       mirror half against 0.45 uA (scratch run, with the first input pair at L = 1 um). With
       the pair at L = 0.26 um, 30 seeds at ss_cold gave 0.52 to 0.92 uA against 0.74 uA.
     - ``settle`` and ``gain`` mismatch rows (10 samples), ``ota`` bench saturation guard
   * - 19
     - At the end of a row valid fell on the same clock edge that closed S_az and S_park, so out
       moved towards vcm within 0.2 ns (-94 mV for a dark pixel at ff_hot), before a next stage
       that samples on valid's fall has let go.
     - serious
     - A RELEASE state keeps amp closed and every other switch unchanged for one clock after
       valid falls.
     - ``tests/test_sequencer.py`` fails if az_early rises within a clock of valid's fall
   * - 20
     - Leakage into x makes out drift during the hold (84 uV/us at ff_hot), so a hold longer than
       about 6 us after valid moves out by more than 0.5 mV. A smaller PMOS on S_az would halve
       the leakage.
     - minor
     - S_az keeps the full tgate, because a small PMOS left its charge injection uncancelled
       (-4 mV of offset). The drift is printed, and the README asks the next stage to sample at
       valid.
     - ``settle`` bench ``out_slope_uv_per_us``
   * - 21
     - A start pulse that rises during a row was lost without a rule saying so, and one that
       rises just before valid turns into a hold of the old row.
     - minor
     - The rule is stated: a pulse that rises during a row is ignored, and start high when valid
       rises holds the row.
     - ``tests/test_sequencer.py`` (pulse during a row gives one row and one valid clock)
   * - 22
     - start fed the state and output registers directly, so a start from another clock could
       release pd a clock late against the tick counter.
     - minor
     - A two-flop synchroniser on start, whose reset value reads as high.
     - ``tests/test_sequencer.py`` (timing of every output from pd release, start high through
       reset)
   * - L1
     - The wake figure compared a readout from power-down with the same readout awake, so the
       amplify settling cancelled: 0.61 us at ss_cold, while out first stays within 0.5 mV of its
       own final value 1.48 us after pd release.
     - serious
     - ``settle_us`` is the time from pd release until out stays within 0.5 mV of its own final
       value. The old comparison is printed as ``match_us`` and judged by the project row
       ``wake_match``, so the later of the two is held to 2 us.
     - ``wake`` bench at every corner; ``tests/test_measure_settle.py`` (waveform pairs whose two times
       differ, in both orders)
   * - L2
     - The bias reference's noise reached the column through the sink gate at full bandwidth,
       38% of the noise power (194 of 335 uV at ff_hot).
     - serious
     - ``colload`` holds the sink gate on 0.30 pF of cap_cmim from the fall of park, through an lv
       PMOS with its well on vdd, with the pd clamp on the held gate.
     - ``noise`` bench at every corner; project row ``hold_reference_settled`` (reference within
       1% at the fall of park)
   * - L3
     - The noise bench added the two phases as independent, though flicker is about a third of the
       power and is the same in both samples well below 1/T.
     - serious
     - Each spectrum is weighted by 2 sin^2(pi f T) below 1/(2T) and 1 above, T = 1.1 us, in
       ``benches/measure_noise.py``. The unweighted sum is printed beside it. The row is met (third
       attempt, see the design notes).
     - ``noise`` bench; ``tests/test_measure_noise.py`` (flat and 1/f spectra, T off by 2, missing or
       garbled spectrum)
   * - L4
     - At ss_cold the settle error is a few microvolts, which signoff read as a value without its
       unit prefix, so that corner gave no figure.
     - minor
     - The settle bench lists ``error_mv`` as printed.
     - ``settle`` bench at ss_cold
   * - L5
     - The gm/ID tables' fT left out the gate overlaps, 1.7 times too high at L 0.26 um.
     - minor
     - fT from cgg plus cgsol and cgdol; the mirror comment corrected to 180 MHz.
     - ``tests/test_gmid.py``
   * - L6
     - Figures computed in deck language (ota gain, the loop and noise operating-point checks, the
       noise weighting) had no known-answer tests.
     - minor
     - The ota gain, both operating-point guards, the noise weighting and a repeat of the noise
       deck's Cx moved into the measurement modules (``benches/measure_*.py``), and the block benches' figures into
       ``benches/blocks/figures.py``. The decks only write waveforms and levels.
     - ``tests/test_measure_*.py``, ``tests/test_block_figures.py``
   * - L7
     - With vpix ramped in 20 ns while vdd is at 0 V, both level shifters stopped at mid-level and
       drew 95 uA from vpix at tt, 162 uA at ff_hot.
     - minor
     - An hv NMOS on the latch's follow side, gated from its inverted side, settles it with out
       low and carries no standing current.
     - project row ``lshv_powerup_current`` (``lshv_powerup`` bench, at most 1 uA)
   * - L8
     - pd rising while the pixel reset and sel are still on lets the column park fight the selected
       follower, which the sequencer's reset in the middle of a row would do.
     - minor
     - rst_n takes rst and valid down at once, stops the row on the next edge, and takes sel, pd
       and the other outputs down through a synchroniser on the third edge, so the pixel reset is
       off before the park acts.
     - ``column`` bench, sequencer reset in row 5's pixel reset pulse: project rows
       ``reset_order`` and ``reset_next_row``, ``summing_node_floor``; ``tb/sequencer_tb.sv``
   * - P1
     - The open-column decks hold park low, so the held sink gate has no DC path and gmin sets the
       sink to a few nA.
     - serious
     - A 1 MH choke joins the held gate to its diode at DC. The sink is guarded within 10% of its
       own reference, and the reference within 0.5 to 2 times 5 uA, because the constant-gm bias
       gives 3.6 uA at ss_cold and 6.8 uA at ff_hot.
     - ``noise`` bench at every corner (no figure otherwise)
   * - P2
     - Device probes stop working on the core's flat extraction, and an ngspice error voids the run.
     - serious
     - The loop and noise decks guard the OTA from labelled nets (``ota_guard``), take Cx from an AC
       measurement at x, and place the core themselves so that signoff maps the probes. Device
       checks stay in the schematic loop bench.
     - ``loop``, ``noise`` and ``loop_schematic`` benches; ``tests/test_measure_loop.py``
   * - P3
     - A kind analog configuration must include locked limits.
     - serious
     - ``signoff/core.toml`` includes the locked ``signoff/core.limits.toml``.
     - ``signoff run signoff/core.toml``
   * - P4
     - An NMOS hold switch never closes on a gate at 0.81 V at ss_cold, and a lone PMOS cannot
       clamp the gate below its threshold.
     - serious
     - lv PMOS with its well on vdd, the pd clamp on the held gate, 0.30 pF.
     - ``settle`` and ``wake`` at ss_cold and ss_hot; ``colload`` bench
   * - P5
     - An ideal source on the photodiode grounds the follower's gate in the noise deck.
     - serious
     - The node is held through a 1 pS controlled conductance and floats on 10 fF.
     - ``noise`` bench
   * - P6
     - ``settle_us`` could not fail alone, and ``match_us`` had no limit.
     - minor
     - The project row ``wake_match`` holds ``match_us`` to 2 us beside ``wake_time``.
     - ``wake`` bench
   * - P7
     - The ota_out to out join is in no layout.
     - minor
     - The two pins sit side by side, 0.6 um apart, and the README states the strap.
     - README
   * - P8
     - M11 (one 0.4 um finger) cannot match M12 (one 2.4 um finger).
     - minor
     - M12 is drawn as six 0.4 um fingers beside M11, in the same orientation.
     - LVS of ``signoff/core.toml`` (M12 with ng 6)

Review of the drawn core and the release
----------------------------------------

The release was run on a clean clone, its netlists, layout, figures and waveforms were read, five
cases that no bench covered were simulated on the extracted core, and the OTA was measured with
two public SG13G2 OTA testbenches ported to its ports. Cases R1 to R11 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's DRC deck, as signoff runs it, passes two wide lines closer than Mn.e, Mn.f, M1.e,
       M1.f or TM2.bR allow, and no pending row said so.
     - serious
     - A ``tool:`` row in ``signoff/pending`` (``wide_metal_spacing``) states what was seen on a
       test layout, and the count of ``layout/rules.py`` stands in.
     - ``signoff/pending``, printed by every run; the core's ``wide_metal_spacing`` row;
       ``tests/test_rules.py``
   * - R2
     - signoff's table labels every row of the models configuration "met on the schematic",
       including rows that simulate the core's extraction.
     - minor
     - A ``tool:`` row (``source_labels``). The README and datasheet tables keep their own source
       column.
     - ``signoff/pending``; ``benches/results_table.py`` with ``tests/test_results_table.py``
   * - R3
     - ``layout/rules.py`` measured LU.b again, a check that signoff's DRC makes.
     - minor
     - The LU.b measurement, its row and its tests left the project.
     - ``signoff run signoff/core.toml`` (the kit's LU.b in its DRC)
   * - R4
     - The OTA bench held inn through 1 MOhm from out, which loaded the output and read the gain
       1.7 to 2.7 dB low.
     - minor
     - inn is held through a 1 MH choke, and the gain is read at 10 Hz at both output levels.
     - ``ota`` bench (``gain_low_db``, ``gain_high_db``) at every corner
   * - R5
     - The column settled only 68 ns before its sample at ss_cold, and a 2 pF, 479-pixel line was
       sampled 0.32 mV short, which no bench saw.
     - serious
     - A late-sample run in the settle deck gives the column's settled value. The project row
       ``column_at_sample`` holds the column within 0.25 mV of it, and the datasheet states the
       heaviest line that holds (1.83 pF, 439 idle pixels).
     - ``settle`` bench at every corner (``column_sample_mv``, ``column_settled_ns``);
       ``tests/test_measure_settle.py``; the line sweep in the design notes
   * - R6
     - A 20 um run of x beside out would move the gain by 0.017 and the dark level by 3.8 mV, and
       the one-point figures could not see it.
     - serious
     - The ``coupling`` bench reads the extraction, and the project row ``x_out_coupling`` holds x
       to out and ota_out to 2 fF. The gain bench prints the dark level.
     - ``signoff run signoff/core.toml``; ``gain`` bench (``dark_mv``); ``tests/test_coupling.py``
   * - R7
     - The README stated a hold of 32 us, while out moves 0.5 mV 9 us after valid at ff_hot.
     - minor
     - The settle bench prints the hold for 0.5 mV at the output's own slope, and the docs state
       it per corner.
     - ``settle`` bench (``hold_us``)
   * - R8
     - 10 mV at 1 MHz on vpix moves out at valid by about 10 mV, and nothing stated the pixel
       supply's ripple.
     - serious
     - A supply bench puts the ripple on vdd, then on vpix, at four phases against pd release, with
       the logic buffers on a clean supply. The datasheet states the vpix ripple that keeps out
       within 0.5 mV.
     - ``supply`` bench at every corner; ``tests/test_measure_supply.py``
   * - R9
     - At ss_cold the cascode M14 sits a few tens of millivolts above its saturation bound, and no
       bench printed the margins.
     - minor
     - The ota and schematic loop benches print each device's V_DS - V_DSsat over out 0.30 to
       0.80 V, and the loop bench the margin against its fixed bounds. No row judges them yet.
     - ``ota``, ``loop`` and ``loop_schematic`` benches (``margin_*_mv``);
       ``tests/test_measure_loop.py``
   * - R10
     - Autozero phase margin falls to 57.9 deg at ff_hot on a 2 pF, 479-pixel line.
     - minor
     - The loop deck runs autozero on that line as a case of its own, printed apart from
       ``pm_deg``.
     - ``loop`` and ``loop_schematic`` benches (``pm_az_heavy_deg``)
   * - R11
     - At ff_hot the settle figure is leakage droop, not settling.
     - minor
     - The row stays as defined. The droop-free error, against a line fitted from amp + 2 us to
       amp + 5 us, is printed beside it.
     - ``settle`` bench (``error_droop_free_mv``)

Review of the repairs and of the ratings plan
---------------------------------------------

The repaired release was run on a clean clone and read again, and the plan for the device ratings
was then reviewed by reading and arithmetic. V2 came from the first of these and W1, W2 and W5
from the second. The cases of those two reviews on the park kick, the supply figures and the noise
estimate are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - At vpix 3.6 V every device that a level shifter switches rail to rail carries 3.6 V across
       its oxide, and an over-range pixel puts up to vpix on the reset device and the follower.
       The process specification rates sg13_hv at V_GS of at most 3.3 V for L of at least 0.5 um,
       nine sg13_hv devices were drawn at 0.45 um, and the kit's own check (SWSOA) was never run.
     - serious
     - Every sg13_hv device that sees more than 3.0 V is drawn at L of at least 0.5 um, with W
       resized to keep gm, on-resistance and delays. The rst driver's low level is vdd. A stress
       bench prints node-based peaks held for 10 ns and the kit's check per device, and the
       datasheet states what the devices see at vpix 3.3 and 3.6 V.
     - ``stress`` bench at every corner, project rows ``hv_short_length``, ``lv_rating`` and
       ``hv_rating_low_vpix``; ``tests/test_measure_stress.py``
   * - W1
     - An emptying flash takes the photodiode below ground until the reset device's source
       junction conducts, so the reset device and the follower see vpix plus about 0.4 V, at any
       length. The first stress run held them at 3.71 V for 24% of the row at tt, with the
       photodiode at -0.41 V.
     - serious
     - ``lshv_rst`` drives rst with vdd as its low level (anti-blooming). The reset device stays
       off in range and clamps an emptied photodiode at 0.35 to 0.71 V. The column bench's
       over-range row is now a 100 fC emptying flash, and the stress bench runs one as well.
     - ``stress`` bench under both flashes (``diode_clamp_v``); ``column`` bench
       (``diode_clamp_v``, ``cycle_gain_row4``); ``gain`` bench (``dark_mv``)
   * - W2
     - At vpix 3.0 V the rail-to-rail devices reach 3.0 V, so a row within 3.3 V there would pass
       0.45 um devices, and lengthening at a fixed W costs gm and on-resistance.
     - serious
     - A row at every corner counts sg13_hv devices above 3.0 V with L under 0.5 um, from 3.01 V
       where vpix is 3.0 V so that microvolts do not decide it. W was resized with L, and every
       figure that moved is listed in the design notes with its cause.
     - ``hv_short_length`` at every corner; planted fault
       ``tests/faults/lshv_short_pulldown.patch``
   * - W5
     - The kit's check prints a line at every model evaluation, its sg13_hv cards warn at 1.6 V on
       V_DB and V_SB in normal operation, the flat extraction cannot be probed by node, and at tt
       vpix equals the rating.
     - minor
     - The bench keeps the largest value per device and kind, lists the hv junction warnings
       without judging them, judges the core's sg13_lv devices from the kit's warnings, counts
       time above 3.31 V at tt and lists devices within 10 mV of the rating apart. The duty is
       taken over the whole 10 us row, sleep included.
     - ``stress`` bench (``stress_devices.txt`` in each corner's run folder);
       ``tests/test_measure_stress.py``
   * - S1
     - Datasheet figures held under narrower conditions than stated: vpix ripple (in-phase resets),
       bandwidth (one output level), power (over-range row); pd's first high was unstated.
     - minor
     - Conditions stated; bandwidth over three levels; in-range power row.
     - ``loop`` and ``power`` benches
