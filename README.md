# lemcds

lemcds is a duty-cycled pixel column readout for IHP SG13G2, for an imaging sensor that wakes once
per frame and sleeps between rows. One column holds a 3T pixel on sg13_hv at 3.3 V, an hv column
current sink, a flip-around switched-capacitor CDS stage with a gain of 2 on cap_cmim, and a
constant-gm beta-multiplier bias on rppd. Every block powers down between rows and wakes for each
row. Its main figure is a CDS output settled to 0.5 mV within 1 us of the amplify phase, as the
column wakes from power-down.

The CDS stage's two-stage Miller OTA carries the design's own technique. The series nulling
resistor is an sg13_lv NMOS (M12) in triode. Its gate comes from a low-voltage replica bias
(trackbias: M11, a replica of M12, stacked on M10, a replica of the second-stage M6), so M12's
conductance tracks gm6 and the left-half-plane zero stays on the second pole over corners. Every
device is sized from gm/ID tables that the project generates in ngspice, G_triode/W against gm/ID
included.

```
 vpix 3.3 V                          vdd 1.2 V core
    |                                       S_az (az_early)
 rst -> lshv_rst -+             +---------------o/o--------------+
 sel -> lshv -----+             |                                |
              |          Cin    |    Cf          S_fb (amp)      |
 photodiode - pixel3t --col--||--x----||---f------o/o------------+
              |          2 Cu   |    Cu     |                    |
           colload              |           +--o/o-- vref        |
           (held gate)          |              S_ref (az)        |
              ^ iref  vcm -o/o--+ S_park (park)                  |
              |                 +--(-)                           |
              |                      ota -- ota_out | out -------+-- next stage, 0.5 pF
 pd -> bias --+-- vbp --->  vcm --(+)  ^ vg12
                  vbp ---> trackbias --+
 |<------------- core (drawn): ota, trackbias, cdscap, four switches ------------->|
 sequencer (SystemVerilog, in d_cosim): pd park rst sel az_early az amp valid
```

## Operation

The sequencer runs at 20 MHz. A rising edge of start begins one row. pd falls, the bias and the
column load start, sel rises, and the OTA sits in unity feedback (S_az and S_ref closed) while
park holds x at vcm for the first 0.4 us. While park is high the column sink's gate follows its
diode, and when park falls it is held on a MIM capacitor for the rest of the row, so the bias
reference's noise is the same in both samples and cancels. The column settles to the pixel's signal level, az_early
opens at 0.8 us and az at 0.85 us (bottom-plate sampling), amp closes S_fb at 0.9 us, the pixel is
reset from 0.95 to 1.15 us, and valid rises at 1.9 us with

    out = vref + (Cin/Cf) (V_sig - V_rst),   Cin = 2 Cf = 1.2 pF

start passes a two-flop synchroniser, so it may come from another clock. A fall of start before
valid lets the row finish with valid high for one clock. Start held high keeps the hold, and
start low ends it: valid falls, amp stays closed for one more clock so that out holds while the
next stage lets go of it, and then the column sleeps with pd high, S_az, S_ref and S_park closed,
and out and x parked at vcm. A start pulse that rises during a row is ignored, and after reset a
row needs start low first. During a long hold out drifts by the leakage into x over Cf, 56 uV/us
at ff_hot (`settle` bench, `out_slope_uv_per_us`, which the model takes as its droop), so it has
moved 0.5 mV 9.0 us after valid there (`hold_us`: 57 us at tt, 60 us at ss_hot, 269 us at
ss_cold). The next stage should sample at valid. rst_n takes rst and valid low at once and stops the row on
the next clock edge, and the other outputs reach sleep on the third edge through a synchroniser,
so the pixel reset is off before sel falls and pd parks the column.

After power-up, pd must be high at least once, with vdd and vpix up, before the first row,
because the bias starts on the fall of pd: its start-up node is precharged only while pd is high,
and it pulls the beta multiplier out of its zero-current state when pd falls. With pd held low
while the supplies ramp up, that kick never comes, the bias may stay off, and the OTA and the
column sink then have no bias for the row. The sequencer drives pd high in reset, so a column
under the sequencer meets this. A column whose pd is driven directly must be given it.

| Port of `lemcds_column` | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V |
| vpix | supply | pixel supply, 3.0 to 3.6 V |
| vcm, vref | input | 0.30 V (OTA input level) and 0.80 V (dark output level), from a source through 1 kOhm and 10 pF in the benches |
| pd | input | power-down, high between rows; a sequencer output, 1.2 V logic through an sg13g2 buffer. Must be high at least once after the supplies are up, before the first row, because the bias starts on its fall; the sequencer drives it high in reset |
| park, rst, sel, az_early, az, amp | input | sequencer outputs, 1.2 V logic through sg13g2 buffers |
| out | output | CDS output, 0.30 to 0.80 V, drives 0.5 pF |
| col | inout | column line (1 pF of wire and 239 idle pixels in the benches) |
| diode | inout | the selected pixel's photodiode node, where the benches attach their photodiode model |

## Results

Figures from `signoff run signoff/lemcds.toml` and `signoff run signoff/core.toml` on this
revision, worst over the corners tt, ss_cold (ss, 0 C, 1.08 V, vpix 3.0 V), ss_hot (ss, 70 C,
1.08 V, 3.0 V) and ff_hot (ff, 70 C, 1.32 V, 3.6 V), with ten or thirty mismatch samples at tt
where the row asks. Every bench that holds the CDS core simulates the extraction of its drawn
layout (capacitance only), and the other blocks their schematic netlists. The source column
says which, and the model, logic and flow rows name their own source. signoff's own table calls
every row of the models configuration "met on the schematic", even where the run netlist holds
the core's extraction. Noise is an estimate from `.noise`. The table below is generated from
those runs' tables by `benches/results_table.py` (`make datasheet`), which also writes
`doc/results.rst` for the datasheet, `doc/datasheet.rst`.

<!-- results: generated by benches/results_table.py -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Settling error 1 us after amplify begins, 250 mV column step, waking from power-down | at most 0.5 mV | 0.22296 mV | ff_hot | extracted core | met |
| Settling error over mismatch, every sample | at most 0.5 mV | 0.036647 mV | tt sample 7 | extracted core | met |
| Phase margin of the CDS feedback loop, autozero and amplify phases | at least 55 deg | 61.271 deg | ff_hot | extracted core | met |
| Phase margin of the CDS feedback loop, autozero and amplify phases, on the schematic netlists with estimated wire loads | at least 55 deg | 63.648 deg | ff_hot | schematic | met |
| Closed-loop bandwidth of the CDS stage in the amplify phase (worst over out 0.30, 0.55 and 0.80 V) | at least 3 MHz | 3.737 MHz | ss_cold | extracted core | met |
| OTA open-loop DC gain over the output range | at least 70 dB | 75.137 dB | ff_hot | schematic | met |
| Power-down release to an output settled within 0.5 mV | at most 2 us | 1.4339 us | tt | extracted core | met |
| Power-down release to a bias current within 1% of its final value | at most 2 us | 0.4437 us | ss_hot | extracted core | met |
| Input-referred column noise, rms, without photodiode reset noise (estimate from .noise) | at most 250 uV | 239.07 uV | ff_hot | extracted core (.noise estimate) | met |
| CDS gain | at least 1.96, at most 2.04 | 1.9951 | ff_hot | extracted core | met |
| CDS gain over mismatch, every sample | at least 1.96, at most 2.04 | 1.9956 | tt sample 10 | extracted core | met |
| Active power, both supplies (an in-range readout: the pixel reset in the row before, a column step within 0 to 250 mV, pd release to valid) | at most 160 uW | 74.581 uW | tt | extracted core | met |
| Power-down current, both supplies | at most 1 uA | 0.049126 uA | ff_hot | extracted core | met |
| Whole column through pixel reset, exposure and readout: CDS output over column swing | at least 1.96, at most 2.04 | 1.9899 | tt | extracted core | met |
| Whole column through pixel reset, exposure and readout, every corner | at least 1.96, at most 2.04 | 1.9862 | ff_hot | extracted core | met |
| Real-number model against the transistors on the settled output | at most 1 mV | 0.017234 mV | ff_hot | model against the extracted core | met |
| Deviation from a best-fit line, referred to the column, 0 to 250 mV input | at most 0.5 mV | 0.0033623 mV | ff_hot | extracted core | met (stretch) |
| Column offset sigma after CDS, no trim | at most 1 mV | 0.027967 mV | tt, sigma of 30 samples | extracted core | met (stretch) |
| Self-checking sequencer bench around the column model: failed checks | at most 0 | 0 | no corner | RTL in Icarus | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | no corner | RTL in Icarus | met |
| Sequencer routed with the stock flow: violations | at most 0 | 0 | worse of slow and fast | sequencer routed by the stock flow | met |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 ns | 39.203 ns | worse of slow and fast | sequencer routed by the stock flow | met |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1023 ns | worse of slow and fast | sequencer routed by the stock flow | met |
| Column at the fall of az_early against its settled value from a run sampled 3 us later | at most 0.25 mV | 0.079427 mV | ss_hot | extracted core | met |
| Power-down release until out agrees within 0.5 mV with the same readout taken awake | at most 2 us | 0.60607 us | ss_cold | extracted core | met |
| Lowest voltage of the summing node x from the first wake on, over sleep, wake and readout | at least -10 mV | 126.85 mV | ff_hot | extracted core | met |
| Row after a sequencer reset during the pixel reset pulse, read against the undisturbed row's gain at its own column step | at most 0.5 mV | 0.1994 mV | ff_hot | extracted core | met |
| Sequencer reset during the pixel reset pulse: the pixel reset off before sel falls and pd parks the column | at least 50 ns | 149.03 ns | ss_hot | extracted core | met |
| Column load reference current at the fall of park against its final value, where the sink's gate is held for the row | at most 1 % | 2.1609e-06 % | ss_hot | schematic | met |
| Pixel supply current of both level shifters with vdd at 0 V after a 20 ns vpix ramp | at most 1 uA | 7.1152e-05 uA | ff_hot | schematic | met |
| sg13_hv devices with L under 0.5 um that hold more than 3.0 V for 10 ns (3.01 V where vpix is 3.0 V), under a full-scale and an emptying flash | at most 0 devices | 0 devices | tt | extracted core | met |
| sg13_lv devices that hold more than 1.6 V for 10 ns, or that the kit's check names in the core's extraction | at most 0 devices | 0 devices | tt | extracted core | met |
| Largest voltage across any sg13_hv device's terminals held for 10 ns at vpix 3.0 V, under a full-scale and an emptying flash | at most 3.3 V | 3.0571 V | ss_cold | extracted core | met |
| CDS gain of the drawn core alone, extracted, its bias from a bench reference | at least 1.96, at most 2.04 | 1.9952 | ff_hot | extracted core | met |
| Wide-line spacing violations on Metal1 to Metal5 and TopMetal2 | at most 0 | 0 | tt | drawn layout | met |
| Wire capacitance from the summing node x to out and ota_out in the core's extraction | at most 2 fF | 0.94706 fF | tt | extracted core | met |
<!-- end of results -->

The core passes the kit's DRC with no error and matches its schematic in LVS. The noise figure
weights each phase's spectrum by the CDS difference transfer, 2 sin^2(pi f T) below 1/(2T) and 1
above, with T = 1.1 us from the fall of az_early to valid. The planted faults are the bias
start-up left open (`tests/faults/bias_startup_open.patch`, caught by `bias_startup` at tt,
ss_cold and ss_hot, while at ff_hot the beta multiplier starts from leakage in time), the column
load's hold switch driven from park instead of its inverse
(`tests/faults/colload_hold_polarity.patch`, caught by `column_noise`), az falling on the same
clock as az_early (`tests/faults/sequencer_az_same_clock.patch`, caught by `sequencer_bench`), and
the core's input pair swapped in the layout (`tests/faults/core_pair_swapped.patch`, caught by
LVS), and one level-shifter pull-down put back at L 0.45 um
(`tests/faults/lshv_short_pulldown.patch`, caught by `hv_short_length` at tt and ff_hot).

Every sg13_hv device that sees more than 3.0 V is drawn at L of at least 0.5 um, the length for
which the process specification rates the thick oxide at 3.3 V. The `stress` bench runs one row
under a full-scale and an emptying flash, with the kit's own check (SWSOA) switched on, and its
project rows hold at every corner. No sg13_hv device holds more than 3.3 V at vpix 3.0 V (3.06 V
at most), at vpix 3.3 V the level shifters' devices sit at the rating and the pixel's follower and
select pass it by 21 mV for 14 ns of the row, and at vpix 3.6 V the level shifters' devices carry
3.6 V for up to the whole row and the follower and select 3.53 V for 9.5% of it, under the
emptying flash. The rst driver `lshv_rst` has vdd as its low level, which clamps an emptied
photodiode at 0.35 to 0.71 V (anti-blooming). The datasheet's operating conditions give the
details. Each block's shortest
bench has run once, outside CI, at the crossings (ss, 0 C, 1.08 V with vpix 3.6 V; ff, 70 C,
1.08 V with vpix 3.0 V; ss with bcs passives; ff with wcs passives), and every block met its rows
there (design notes).

The benches print further figures at every corner, and `doc/results.rst` tables them. Only the
first below has a row. The `supply` bench has none, so `signoff run` leaves it out, and its
figures come from `make supply`:

- The column at the fall of az_early is within 0.25 mV of its settled value (project row
  `column_at_sample`, from a second run sampled 3 us later) on lines of up to 1.83 pF of wire
  with 439 idle pixels, 0.246 mV at ss_cold. A 2 pF, 479-pixel line is sampled 0.287 mV short at
  ss_cold and misses (design notes, scratch sweep of the settle deck).
- The dark level, out at zero column step less vref, is 0.9 to 2.2 mV (`gain` bench).
- 10 mV of 1 MHz ripple on vdd moves out at valid by up to 0.15 mV, through the reset gate that
  the rst driver holds at vdd, and on vpix by up to 11.3 mV, because the 3T pixel's soft reset
  follows vpix and the follower carries it onto the column (`supply` bench). Both figures hold
  for the bench's timing alone. The photodiode takes the supply's ripple at each of its resets,
  vpix through the soft reset and vdd through the reset gate's overlap as the gate falls back to
  vdd, so V_sig carries the ripple at the previous reset and V_rst that at this row's, and out
  follows the difference. The bench's previous reset ends 3.05 us before the row's own reset
  ends, nearly in phase at 1 MHz, so much of the ripple cancels. In a sensor the previous reset
  lies a frame earlier, at a phase unrelated to this row's, and at opposite phase the changes at
  the two resets add, so out moves by more than these figures. The bench does not run that case,
  and no ripple limit for either supply is stated here.
- With the leakage droop fitted out, the settling error 1 us after amp is at most 0.005 mV
  (`error_droop_free_mv`). The 0.22 mV of the settle row at ff_hot is droop.
- Autozero on a 2 pF, 479-pixel line keeps 57.8 deg of phase margin at ff_hot (`pm_az_heavy_deg`).
- The least saturation margin of the OTA's signal path is M14's, 50.0 mV over out 0.30 to 0.80 V
  against its own V_DSsat on the schematic (`ota` bench, ss_hot). Against the fixed bounds that
  guard the extracted core it reads 17.6 mV at ss_cold (`loop` bench).

`signoff/pending`, which CI prints, lists everything not met or not built yet, under keys of the
project's own. Two of its rows start with 'tool:'. The kit's DRC deck, as signoff runs it, passes
wide lines closer than the wide-line rules allow, so the count of `layout/rules.py` stands in
(`wide_metal_spacing`), and signoff's own table calls every row of the models configuration "met
on the schematic", so the table above keeps its own source column. The other two rows hold the
locked rows of the drawn bias and the drawn column load, which are not drawn yet.

## Netlists

Every leaf is a hand-written subcircuit in cells/, with the reason for each device's size beside
it (`make sizing` holds the biased devices against the gm/ID tables). The cells leave as, ad, ps
and pd at zero, so the kit's MOS subcircuits compute the junction areas from w and ng. Nets longer
than about 20 um outside the core carry the kit's cparasitic as an estimated wire load. The cells
of the drawn core carry none, because its extraction supplies them, and their estimates stand in
`benches/include/core_wire_loads.spice`, which only the schematic loop bench includes. The CDS
switches are sg13_lv transmission gates: `tgate` for S_az, S_ref and S_fb, and `tgate_x`, with a
0.5 um PMOS, for S_park, which only passes vcm and whose charge injection the loop removes.

## Layout

`cells/core.spice` (subcircuit `core`) holds one `ota`, one `trackbias`, one `cdscap` and the
four CDS switches, with the ports `col x out ota_out vcm vref vbp pd park az_early az amp vdd
vss`. `layout/core.py`, one klayout.db script, places the kit's PCells and draws every route of
the core into `build/layout/core.gds` (`make layout`, never committed):

- the input pair in one common-centroid row (A B B A with dummies, two fingers a unit round their
  own drains, tail on the outer sources), and x reaching its gates on Metal2 with no run beside
  out, ota_out or f;
- the mirror, the bleed sinks (A B A C B A B) and the cascodes interdigitated, every row ending in
  dummies and tied to its well or the substrate along its length;
- M10 beside M6 and M11 beside M12 (six 0.4 um fingers) in one row, with the same orientation
  and finger width;
- the capacitor row D A B A D with every top plate (TopMetal1) on x, Cc beside it, and the four
  switches in one row below.

The ota_out and out pins sit side by side on the core's right edge, 0.6 um apart. The strap
that joins them in `lemcds_cds` is the only wire of the core that is not drawn. Inner nets that
the benches read (f, vg12, and the OTA's n1, n2, f1, f2, tail and nz, labelled `xota/n1` and so
on) are labelled in the top cell. `doc/figures/core_layout.png` is drawn from the GDS by
`layout/plot.py`.

## Sign-off

The project needs the machine's `signoff` command, which judges the benches against the locked
limits in `signoff/lemcds.limits.toml` (the whole column, kind models) and
`signoff/core.limits.toml` (the drawn core alone, kind analog, with its DRC, LVS and the
`core_gain` row). `signoff/core.toml` adds the project's rows on the drawn core: the wide-line
count of `layout/rules.py` and the extracted coupling from x to out and ota_out
(`benches/coupling.py`, at most 2 fF). `signoff/bias.limits.toml` and
`signoff/colload.limits.toml` are copied from the lock for blocks that are not drawn yet, and no
configuration includes them. The last line of a signoff run is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that all that failed is on the pending list, and
`SIGNOFF FAIL` means that something failed that is not.

## Commands

    make check          # tests, the sizing check, signoff run on every configuration in signoff/, the pending list
    make column         # the whole column at typical, with the sequencer in d_cosim, and its figures
    make logic          # the sequencer's testbench and reset test in Icarus
    make flow           # the sequencer through the kit's stock OpenROAD flow, in build/flow
    make sweep          # the model bench at every corner, then linearity and noise records through the model
    make datasheet      # curves and results table from the last signoff runs in build/signoff

`make gmid` writes the gm/ID tables under build/gmid, `make sizing` holds the drawn widths against
them, `make layout` draws the core, and `make figures` draws the gm/ID curves and the layout in
doc/figures. `make model-params` writes `model/params/tt.params` from the model bench at tt, for
the sequencer's testbench, and `make compensation` compares the nulling resistor with two plain
alternatives on the schematic loop bench (`doc/compensation.rst`). Every file that these targets
write into the repository is generated and says so.
`bash .ci/run` installs what the project uses and runs `make check`. On a clean clone with an
empty HOME it took 1421 s of wall time on an 8-core machine.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one hand-written subcircuit a file |
| column/ | `lemcds_cds` and `lemcds_column`, with open-loop variants for the loop and noise benches |
| gmid/ | gm/ID sweep deck, table writer, sizing lookup and check, figure script |
| layout/ | the core's klayout.db script, the project's own rule measurements, layout figure script |
| rtl/ | sequencer and its d_cosim wrapper |
| model/ | real-number column model, its replay and sweep testbenches, the sweep script, generated tt parameters |
| tb/ | the sequencer's testbenches: start handshake, self-checking bench around the model, reset test |
| flow/ | the sequencer's configuration, SDC and script for the stock OpenROAD flow |
| benches/ | specification benches, block benches, shared bench netlists, the measurement modules (`measure.py` and one `measure_*.py` for each bench family), the model, logic and comparison benches, datasheet scripts |
| tests/ | pytest tests, their cases, planted faults |
| signoff/ | configurations, locked limits copies, pending list |
| doc/ | datasheet, design review, design notes, generated results and sweeps, figures |
