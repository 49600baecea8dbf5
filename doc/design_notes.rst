Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures
are from schematic netlists (no layout is drawn yet), from ``signoff sim`` or ``signoff run``
on ``signoff/lemcds.toml`` unless a scratch deck is named.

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
  The estimate fell to 297 uV at tt and 335 uV at ff_hot. The row stays pending. The next
  candidates are the OTA's share at x and the thermal noise of M12 in the Miller branch.

Output moving as valid fell
---------------------------

- Seen: at the end of a row, valid fell on the same clock edge that closed S_az and S_park, and
  out moved by -94 mV within 0.2 ns for a dark pixel at ff_hot (copy of the settle deck ending
  its row at valid).
- Cause: out has been parked at vcm through S_az since the sleep change, and the sequencer's last
  row state went straight to sleep.
- Fix: a RELEASE state holds amp and every other switch for one clock after valid falls. start
  also passes a two-flop synchroniser, and a pulse that rises during a row is ignored.

Crossings run so far
--------------------

- ``lshv`` at ss, 0 C, vdd 1.08 V, vpix 3.6 V (scratch deck with the ss libraries): rise 1.12 ns,
  fall 1.37 ns, full swing, no static current. It still switches at vdd 0.9 V and fails at 0.8 V.
- ``pixel`` at ss, 0 C, 1.08 V, vpix 3.6 V: 99 mV step, settled in 0.148 us; at ff, 70 C, 1.08 V,
  vpix 3.0 V: 96 mV step, settled in 0.172 us, 4.6 nA in power-down. These ran with the first
  column load (1 uA reference mirrored 1:5 into the same 5 uA sink).
- The other blocks have not run at the crossings yet (``corners`` on the pending list).
