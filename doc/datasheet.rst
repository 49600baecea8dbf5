lemcds column readout
=====================

lemcds reads one column of a 3T pixel array on IHP SG13G2 and sleeps between rows. A row takes
1.9 us from power-down release to a valid output, and the output is settled to 0.5 mV within 1 us
of the amplify phase. The column holds a 3T pixel on sg13_hv at the pixel supply vpix, an hv
column current sink, a flip-around switched-capacitor CDS stage with a gain of 2 on cap_cmim, a
constant-gm bias, and a row sequencer in SystemVerilog. Every analog block powers down between
rows.

Design
------

.. list-table:: Blocks
   :header-rows: 1
   :widths: 12 50 38

   * - Block
     - Circuit
     - Role
   * - pixel3t
     - sg13_hv reset, source follower and row select
     - photodiode reset and readout onto the column
   * - lshv
     - 1.2 V to vpix level shifter with a defined state while vdd is absent
     - drives the pixel's select gate
   * - lshv_rst
     - lshv with vdd as its low level
     - drives the pixel's reset gate, and clamps an emptied photodiode near vdd less a threshold
       (anti-blooming)
   * - colload
     - sg13_hv sink mirrored 1:1 from a 5 uA reference, its gate held on a 0.30 pF MIM capacitor
       for the row
     - column current; the held gate makes the reference's noise the same in both samples
   * - bias
     - beta multiplier on rppd with start-up and power-down
     - vbp for the OTA and the 5 uA column reference
   * - ota
     - two-stage Miller OTA, PMOS input pair with cascodes and bleed sinks, Cc = 1.5 pF, nulling
       NMOS M12 in triode
     - CDS amplifier
   * - trackbias
     - replicas of M6 (M10) and M12 (M11) in a stack
     - gate voltage vg12 of M12
   * - cdscap
     - Cin = 1.2 pF, Cf = 0.6 pF of cap_cmim in a D A B A D row
     - CDS charge transfer with a gain of Cin/Cf = 2
   * - core
     - ota, trackbias, cdscap and four sg13_lv transmission gates, drawn as one cell
     - the CDS stage, simulated from its extraction
   * - sequencer
     - synchronous state machine at 20 MHz
     - phase signals for every row

The OTA's series nulling resistor is an sg13_lv NMOS (M12) in triode whose gate comes from
trackbias, a low-voltage replica of M6 and M12. M12's conductance therefore follows gm6 through
current and width ratios, and the left-half-plane zero stays near the second pole over corners.
``doc/compensation.rst`` compares it with the same M12 on vdd and with a fixed rppd resistor of the
same conductance at tt, on the schematic loop bench (``make compensation``). Tracking keeps R12
gm6 within 1.66 to 1.76 over the four corners, against 1.68 to 2.54 with the gate on vdd. A fixed
rppd does about as well as tracking (1.57 to 1.69), because the constant-gm bias on rppd already
makes 1/gm6 follow the kit's resistor. The phase-margin spread in autozero is 6.4 deg with
tracking, 14.5 deg with the gate on vdd and 2.6 deg with rppd, and in amplify 3.8, 15.3 and
7.8 deg. Every variant keeps at least 61 deg.

The core (ota, trackbias, cdscap and the CDS switches) is drawn by ``layout/core.py``, with a
common-centroid input pair, interdigitated mirrors and the capacitor row under x. Its area is
given in the checks below.

.. image:: figures/core_layout.png
   :width: 60%

Ports
-----

.. list-table:: Ports of ``lemcds_column``
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - core supply, 1.08 to 1.32 V
   * - vpix
     - supply
     - pixel supply, 3.0 to 3.6 V
   * - vcm
     - input
     - 0.30 V, OTA input level
   * - vref
     - input
     - 0.80 V, dark output level
   * - pd
     - input
     - power-down, high between rows; a sequencer output, 1.2 V logic through an sg13g2 buffer.
       Must be high at least once after the supplies are up, before the first row, because the
       bias starts on its fall (see Operation). The sequencer drives it high in reset.
   * - park, rst, sel, az_early, az, amp
     - input
     - sequencer outputs, 1.2 V logic through sg13g2 buffers
   * - out
     - output
     - CDS output, 0.30 to 0.80 V, into 0.5 pF
   * - col
     - inout
     - column line, 1 pF of wire and 239 idle pixels in every bench, at most 1.83 pF with 439 idle
       pixels (see Column line)
   * - diode
     - inout
     - photodiode node of the selected pixel, where a bench attaches its photodiode model

.. list-table:: Ports of ``sequencer``
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 20 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge begins a row, held high it holds the output, through a two-flop synchroniser
   * - pd, park, rst, sel, az_early, az, amp
     - output
     - phase signals of the column
   * - valid
     - output
     - out is settled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - vdd
     - 1.08 to 1.32 V
   * - vpix
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C

The process specification rates the thick-oxide MOS (sg13_hv) at a V_GS of at most 3.3 V at 27 C
for gate lengths of at least 0.5 um. Every sg13_hv device that sees more than 3.0 V is drawn at L
of 0.5 um or longer. The ``stress`` bench runs one 10 us row (reset in sleep, exposure, wake,
readout and sleep again) under a full-scale flash and under an emptying flash of 101 fC, and
counts a level across a device's terminals only once it has been held for 10 ns. The rst driver's
low level is vdd, so an emptied photodiode is clamped at 0.35 to 0.71 V instead of falling below
ground.

.. list-table:: Largest sg13_hv stress held for 10 ns (``stress`` bench, extracted core)
   :header-rows: 1
   :widths: 14 86

   * - vpix
     - Devices at or above the 3.3 V rating
   * - 3.0 V
     - none. The largest is 3.06 V (the follower, under the emptying flash). Project row
       ``hv_rating_low_vpix`` holds it at ss_cold and ss_hot.
   * - 3.3 V
     - the 14 sg13_hv devices of the two level shifters sit at 3.30 V whenever their latch holds
       a state. Under the emptying flash the follower and the select reach 3.32 V for about 14 ns
       at the start of amplify, 0.15% of the row.
   * - 3.6 V
     - the same 14 devices carry 3.60 V, each for 6 to 100% of the row as its latch state
       decides. Under the emptying flash the follower and the select reach 3.53 V for 9.5% of the
       row. Under a full-scale flash the pixel's devices stay within 2.91 V.

Edges take the raw peaks higher for well under 10 ns: 3.81 V at vpix 3.3 V and 4.12 V at 3.6 V,
inside the level shifters. The specification's pixel supply range stands. Above 3.3 V these
devices run outside the process specification's rating for the share of the row stated above, and
no row judges it.

The installed kit's model cards carry a stricter check of their own, switched on by
``.param SWSOA = 1`` after the model library. It warns above 3.0 V on V_GS, V_GD, V_GB and V_DS of
sg13_hv, above 1.6 V on their V_DB and V_SB, and above 1.6 V on every terminal pair of sg13_lv.
The stress bench runs with it on and reports the largest value per device and kind. At every
corner it warns on the 17 sg13_hv devices of the pixel and the level shifters, whose terminals
carry vpix itself. Their junction warnings are listed and not judged, because the process
specification puts the hv junction's breakdown near 12 V. At tt and ff_hot it also warns on two or
three sg13_lv start-up devices of the bias for under 1 ns at the rise of pd, which stay within
1.45 V once held for 10 ns. It names no device of the core's extraction.

Operation
---------

After power-up, pd must be high at least once, with vdd and vpix up, before the first row. The
bias starts on the fall of pd: its start-up node is precharged only while pd is high, and it
pulls the beta multiplier out of its zero-current state when pd falls. With pd held low while the
supplies ramp up, that kick never comes, the bias may stay off, and the OTA and the column sink
then have no bias for the row. The sequencer drives pd high in reset, so a column under the
sequencer meets this. A column whose pd is driven directly must be given it.

Between rows pd is high, every analog block is off, the column is parked low, and S_az, S_ref and
S_park hold x and out at vcm. A rising edge of start begins a row. The times below count from the
fall of pd, one clock after the synchronised start edge.

.. list-table:: Row timing
   :header-rows: 1
   :widths: 16 14 70

   * - Phase
     - Time (us)
     - What happens
   * - wake
     - 0
     - pd falls. The bias starts, the column load turns on, sel rises, and the OTA is in unity
       feedback while park holds x at vcm.
   * - reset level
     - 0.4
     - park falls. The sink's gate is held for the row and the column settles to V_sig.
   * - sample
     - 0.8, 0.85
     - az_early falls (x floats, bottom-plate sampling), then az.
   * - amplify
     - 0.9
     - amp closes Cf from f to out.
   * - pixel reset
     - 0.95 to 1.15
     - rst is high and the column rises to V_rst.
   * - valid
     - 1.9
     - valid rises with out = vref + (Cin/Cf) (V_sig - V_rst).
   * - release
     - valid + 0.05
     - With start low, valid falls, amp stays closed one more clock, then the column sleeps.

A fall of start before valid lets the row finish with valid high for one clock. Start held high
keeps the hold, and out then drifts by the leakage into x over Cf (the ``droop_uv_per_us`` model
parameter below). At ff_hot out has moved 0.5 mV 9.0 us after valid, at tt 57 us after it
(``hold_us`` in the settle bench table below), so the next stage should sample at valid. A start pulse that rises during a row
is ignored, and after reset a row needs start low first.

rst_n takes rst and valid low at once and stops the row on the next clock edge. The other outputs
reach their sleep values on the third rising clock edge, through a two-flop synchroniser, so the
pixel reset is off before sel falls and pd parks the column. The ``column`` bench asserts reset in
the middle of a pixel reset pulse and checks that order on transistors (``reset_order``) and that
the next row reads right (``reset_next_row``). Note that a pixel whose reset pulse was cut short
starts its next frame from a lower reset level (``reset_next_sig_shift_mv`` in the column bench
table below), because the pixel's soft reset is still rising when the pulse ends. The column reads that frame correctly
for the step it sees. In an array the next row belongs to another pixel.

.. image:: figures/readout.png
   :width: 80%

Characteristics
---------------

Every figure is worst over the corners tt (27 C, 1.2 V, vpix 3.3 V), ss_cold (0 C, 1.08 V,
3.0 V), ss_hot (70 C, 1.08 V, 3.0 V) and ff_hot (70 C, 1.32 V, 3.6 V), with the kit's wcs passives
at ss and bcs at ff, and over ten or thirty fixed-seed mismatch samples at tt where a row asks.
Each bench that holds the core simulates its extraction (capacitance only), with the other blocks
from their schematics. The source column says which. signoff's own table labels every row of the
models configuration "met on the schematic", including those whose run netlists hold the core's
extraction. Noise figures are estimates from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in transient.

.. include:: results.rst

.. image:: figures/loop_gain.png
   :width: 80%

.. image:: figures/noise_spectrum.png
   :width: 80%

Column line
-----------

The column line must settle before az_early falls, because the signal level is sampled there.
The settle bench runs the same readout a second time with az_early, and everything after it,
3 us later, and takes the column just before that late sample as its settled value. The project
row ``column_at_sample`` holds the column at the normal sample within 0.25 mV of it. On the
benches' line (1 pF of wire, 239 idle pixels) the worst is 0.080 mV at ss_hot. A scratch sweep of
the settle deck over the line (design notes) gives the heaviest line that holds.

.. list-table:: Column at the sample against the line (settle deck, scratch sweep)
   :header-rows: 1

   * - Line
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - 1 pF, 239 idle pixels (benches)
     - 0.063 mV
     - 0.080 mV
     - 0.009 mV
     - 0.008 mV
   * - 1.83 pF, 439 idle pixels
     - 0.246 mV
     - 0.216 mV
     - not run
     - not run
   * - 2 pF, 479 idle pixels
     - 0.287 mV (misses)
     - 0.236 mV
     - 0.080 mV
     - 0.006 mV

Lines up to 1.83 pF of wire with 439 idle pixels (a column of 440 rows) are supported. A 2 pF,
479-pixel line is sampled 0.287 mV short at ss_cold, 0.515 mV at out.

Supply rejection
----------------

The ``supply`` bench adds 10 mV of 1 MHz ripple to vdd, then to vpix, at four phases against pd
release, with the logic buffers on a clean supply, and compares out at valid with a clean
readout. The figures per corner are in the supply bench table under Characteristics. They hold
for the bench's timing alone: the pixel reset before the row, a pulse while the column sleeps,
ends 3.05 us before the row's own reset pulse ends, three periods and 18 deg at 1 MHz, so the
ripple at the two resets is nearly in phase and much of it cancels in the CDS difference.

- Ripple on vdd moves out by up to 0.13 mV over the four phases and 0.15 mV at the worst phase
  of a sine fitted to them (tt). The rst driver holds the reset gate at vdd between reset pulses,
  so vdd reaches the photodiode through the reset device's gate overlap, against its level when
  the gate fell back to vdd at the end of each reset, so this figure too depends on that timing.
- Ripple on vpix moves out by up to 10.3 mV over the four phases and 11.3 mV at the worst phase
  (ff_hot). The 3T pixel's soft reset follows vpix at both of its resets: V_sig carries the
  ripple at the previous reset and V_rst that at this row's reset, so out follows the difference
  of the two, which the CDS stage amplifies by 2.
- In a sensor the previous reset lies a frame earlier, at a phase unrelated to this row's. At
  opposite phase the changes at the two resets add instead of cancelling, so out moves by more
  than the figures above. The bench does not run that case, and no ripple limit for either
  supply is stated for it.
- For the bench's nearly in-phase timing alone, out stays within 0.5 mV at valid for a vpix
  ripple under about 0.49 mV at 1 MHz, scaled linearly from the worst of the four phases
  (0.44 mV from the worst phase). With unrelated phases that ripple moves out by more.

The gain bench also prints the dark level, out at zero column step less vref, from the line
through its two readouts: 0.9 to 2.2 mV over the corners. The extracted coupling from x to out
and ota_out is 0.95 fF (``x_out_coupling`` in the core configuration, at most 2 fF). 4.6 fF would
move the gain by 0.017 and the dark level by 3.8 mV.

Model
-----

``model/column_model.sv`` computes out from the phase signals and the column voltage: the CDS
gain and offset, a slew limit and one settling time constant in amplify, the wake delay of the
bias, the droop during a long hold and a seeded noise draw per sample. The ``model`` bench takes
every parameter at its corner from the bias, gain, settle and noise decks, and compares the model,
noise off, with a mid-scale transistor readout (about 150 mV) that no parameter was fitted on.
The model follows the settled output. In the first 300 ns of amplify the column's coupling into
out is not in the model, and the fitted transient differs by 12 to 16 mV rms there. ``make
sweep`` runs 64-point linearity and a 2000-row noise record through the model at every corner
(``doc/model_sweep.rst``). Those records show the model, not the circuit.

.. image:: figures/model_linearity.png
   :width: 70%

Sequencer
---------

``tb/sequencer_tb.sv`` runs the sequencer with the model in Icarus and checks every edge against
the row timing, short, held and early-falling start, a start pulse during a row, reset in the
middle of a row and the model's output at valid. ``tb/sequencer_reset_tb.sv`` counts outputs that
are unknown after reset from power-up. The ``flow`` bench takes the sequencer through the kit's
stock OpenROAD flow with the slow and fast Liberty and a 5% derate in its SDC.

Limits and open points
----------------------

- At vpix 3.6 V the level shifters' sg13_hv devices carry 3.6 V, and under an emptying flash
  the pixel's follower and select reach 3.53 V, above the process specification's 3.3 V rating
  (Operating conditions). The specification's supply range stands, and no row judges vpix 3.3
  or 3.6 V. The raw peak on the pixel's gates is 3.68 V (``hv_gate_max_v`` above, ff_hot).
- The noise row is an estimate from ``.noise`` with the CDS weighting, not a transient noise
  simulation.
- The sequencer is routed on its own and is not part of the drawn core. The flow's own LVS is
  left out because it fails as installed, and its DRC (density and fill only, as the block has no
  fill) is not judged.
- The kit's DRC deck, as signoff runs it, misses spacing violations between two wide lines, so
  ``layout/rules.py`` counts them (``wide_metal_spacing``), and ``signoff/pending`` keeps the gap
  as a tool row. The layout leaves empty area and has not been compacted.
- The least saturation margin of the OTA's signal path is M14's, 50.0 mV against its own V_DSsat
  over out 0.30 to 0.80 V (``ota`` bench, ss_hot). Against the fixed bounds that guard the
  extracted core it reads 17.6 mV at ss_cold (``loop`` bench), because those bounds are the
  largest V_DSsat over the corners. No row judges either figure yet.
- Autozero on a 2 pF, 479-pixel line keeps 57.8 deg of phase margin at ff_hot
  (``pm_az_heavy_deg``), against 61.4 deg on the benches' line.
- ``signoff/pending`` lists what is not met or not built: the two tool rows and the locked rows of
  the drawn bias and the drawn column load, which are not drawn yet.
