Design review
=============

The plan was checked before any design work by reading and by calculation, and a second set of cases was found later by reading the plan and the specification. A third pass read the plan's layout, model, fault and CI sections against the as-built netlists once the first cut worked on the schematic; its cases are the second table. Each table keeps every case that held, with its fix and the test or run that covers it.

Figures here that come from a sign-off run come from ``make signoff`` on revision cb7b52b, on the extracted core (signoff/hatba.toml gives hatba_core its layout with parasitics c), unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - HD3 was budgeted with the loop gain at 5 MHz, but the third harmonic is only reduced by 1+T at 15 MHz (about 2.2 at ss_hot), which left about -43 dBc against the -50 dBc row.
     - serious
     - Open-loop HD3 is aimed at -60 dBc, and the loop bench prints \|T\| at 15 MHz. The model divides each harmonic by \|1+T\| at its own frequency.
     - hd3 bench at ss_cold and ss_hot, and t15_mag of the loop bench. The model's HD3 beside the transistors' at every corner in runs/model.md (``make model``), and tests/test_model.py with a known cubic.
   * - In a drawn core the follower sources, Rf, the DDA gates and the output are one net, so the loop cannot be opened on an extracted netlist.
     - serious
     - hatba_core has drvp and drvn as pins of their own, and hatba joins them to outp and outn. The loop bench opens both straps with Tian probes.
     - loop bench at every corner, on the extracted core. ``make agreement`` compares its T at 1 kHz with A times beta from the ac bench, within 1 dB; the ac bench, and so this check, runs on the schematic leaves, as the limits file's note on the DC gain row asks.
   * - One configuration of kind models never runs DRC or LVS and simulates the schematic, so the extracted rows and the layout fault would never be judged.
     - serious
     - The drawn core gets its layout keys in signoff/hatba.toml and a second configuration of kind analog, signoff/hatba_core.toml.
     - signoff/hatba_core.toml: DRC in Magic's full rules and the kit's KLayout deck, LVS, and dm_phase_margin on the extraction at every corner, with the deep n-well fault. Every row of signoff/hatba.toml runs on the extracted core.
   * - A pfet_01v8 driver needs 1.15 V of Vsg at ss_cold and starves the pair and its tail.
     - serious
     - The driver is pfet_01v8_lvt, L 1 um, which holds o1 at 0.84 V at ss_cold.
     - ``make oppoint``, recorded in runs/ for ss_cold and ff_hot, and the headroom row at every corner.
   * - A weak-inversion nfet_01v8_lvt DDA saturates at 0.1 V of input and lets the output common mode drift by about 90 mV at full swing.
     - serious
     - The DDA uses nfet_03v3_nvt pairs with split tails and 7 kOhm res_high_po degeneration.
     - ``make dda``, recorded in DDA sweep results: a 0.8 Vppd output moves the CMFB current by the equivalent of 0.35 to 0.44 mV of common mode. settle and hd3 print the output common mode.
   * - The planted fault "Rz shorted" costs about 9.5 degrees and is caught by no row.
     - serious
     - The planted fault is "Cc typed as 0.2 pF" instead (tests/faults/cc_0p2pf.patch, rebuilt with ``make draw``).
     - Fault entry cc_0p2pf in signoff/hatba.toml, which must fail spec:dm_phase_margin; one ``signoff sim`` of the loop bench at tt on a patched copy gave -40.9 degrees. The same slip is caught by the model's predicted phase margin (fault entry cc_0p2pf_model, row model_phase_margin).
   * - The CM loop can rest with both outputs near 0 V at ss_cold when the fixed load share exceeds the pair current, and a bench that starts from 0.9 V never sees it.
     - serious
     - The fixed share is 20 uA per side. The pair still draws about 35 uA per side at ss_cold with both outputs at 0 V, less than the plan's estimate of 65 uA, so the plan's 40 uA share left the state stuck for 1.8 us (see the design note Slow escape from the 0 V state).
     - startup bench at every corner, with the outputs held at 0 V and released, and with the mixer's common mode arriving after enable.
   * - At phase margins between 59 and 73 degrees the step rings across the 0.1% band, so the model's 15% agreement would be decided by chance.
     - serious
     - The differential margin on the extracted core is 68.0 degrees at ff_hot and 68.0 to 84.7 over the corners, under the plan's 76 degree aim, but the step overshoots by 0.023% of its size or less at every corner, under a quarter of the 0.1% band (settle.dat of the sign-off run read once with numpy), so the step enters the band once.
     - settle bench at every corner, and the run Settling against the Miller capacitor, on the MIM units, where Cc stepped by 5% moves the settling time by 6 to 10% with no jump. The model's step at ff_hot overshoots by about 0.1% of its size, at the edge of the band, which doc/notes/model_settling_fit.rst records with the fit's sensitivity; the model_settling row holds it at every corner.
   * - An ideal ibias source with 10 MOhm across it drives the pin far above vdd while disabled and dumps that charge at enable.
     - serious
     - The benches feed ibias from a kit pfet mirror. en low grounds vbn and lifts vbp and vcmfb, and the ibias diode stays on.
     - startup bench (ibias_disabled_v, ibias_headroom_mv) at every corner, and the enable checks of ``make dda``.
   * - A gain taken from the bench source reads 1.82, outside the window of both function rows.
     - serious
     - The function bench takes v(outp,outn) over v(inp,inn) at the IP's pins.
     - tests/test_measure.py checks the measurement on a divider with the answers 2.000 and 1.818, in both orders and with a sign flip.
   * - The CI estimate left out the faults and the extracted hd3 transient.
     - minor
     - hd3 starts from the operating point and the offset samples run at tt only.
     - The record CPU time of each bench in runs/ gives the CPU time of every bench at every corner on the extracted core, 1117 CPU-seconds for the 60 runs.
   * - The offset budget left out the feedback resistors, which carry 0.2 V of common-mode difference.
     - minor
     - The resistor units are 2.85 um wide.
     - offset bench, 30 samples at tt on the extracted core (1.24 mV sigma in the sign-off run). The offset record in runs/ splits it on the schematic: 0.56 mV from the resistors only and 1.41 mV from the transistors only, 1.51 mV with both at tt, 1.57 at ss_cold and 1.47 at ff_hot.
   * - A pfet_01v8 diode in the DDA puts its native drains near 0.36 V at ss_cold, below the sources at a 0.9 V output, so the DDA reads the common mode low and raises it with swing.
     - serious
     - The DDA diodes and the stage-1 CMFB shares are pfet_01v8_lvt, which puts vcmfb at 0.80 V at ss_cold. A pfet_01v8 variant of the ss_cold sweep put every native device in triode and cut the CM gain elevenfold.
     - dda_headroom row (dda_sweep.min_margin_mv, 50 mV or more) at every corner, and DDA sweep results.
   * - The start-up row passed an amplifier latched with its outputs at 0 V, because its final value was 0 V too.
     - serious
     - The start-up measurement counts a case as settled only when both outputs end within 20 mV of vocm. A latched case is reported as the whole window after its event.
     - startup_common_mode row (startup.cm_error_mv, 20 mV or less) at every corner, and tests/test_startup.py with a latched record.

Review of the layout, model and fault plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - One 35 um MIM per Cc is over the kit generator's 30 um limit; in batch it draws 30 um instead, 26% low, and a configuration with no LVS would simulate the low Cc.
     - serious
     - Each Cc is two cap_mim_m3_1 units of 30 by 22.7 um, repeated as instances. hatba/layout.py refuses any size outside a generator's limits.
     - LVS in signoff/hatba_core.toml; tests/test_layout.py (an oversized MIM is refused); the run Settling against the Miller capacitor, repeated on the units.
   * - 14
     - A fault planted in the netlist but not redrawn changes nothing that is simulated once the core is drawn, and ``make layout`` stops at LVS under the deep n-well fault.
     - serious
     - ``make draw`` writes the GDS only and every fault rebuilds with it; the follower's well, deep n-well and rings come from the netlist's body terminal.
     - The three [[fault]] entries (cc_0p2pf, follower_body_vss, dnw_missing) in CI; tests/test_layout.py (a follower whose body is vss is drawn without its isolated well).
   * - 15
     - The extraction renumbers devices, so noise names that point into the schematic hierarchy fail, and a model bench that probes device points fails the same way.
     - serious
     - The noise bench's feedback share is summed by a post script that finds the res_high_po instances in the run's netlist; the probed inner nets are labelled in the top cell. The model bench's part comes with the model.
     - noise bench at every corner on the extracted core (feedback_nv 7.29 nV/rtHz at tt, 8.55 at ss_hot, so the poly resistors make noise there); tests/test_measure.py on the schematic and a flat core. The model bench (hatba/model_bench.py) lists hatba_core and reads only vxp, vxn, o1p, o1n, o2p, o2n, drvp, drvn, outp and outn, and runs at every corner in CI through the model_settling row; its output stages' curve and the pair's noise come from the schematic leaves and say so (runs/model.md).
   * - 16
     - A fault with fails = spec:dm_phase_margin runs only that row, and a refitting model would keep agreeing with a faulted core.
     - serious
     - A second entry for the Cc slip, caught by a figure of the model. The model bench prints the window as a lower bound when a step does not settle, and leaves settle_error_pct out when neither step settles.
     - The [[fault]] entry cc_0p2pf_model in signoff/hatba.toml, caught by the row model_phase_margin (model.dm_pm_deg, 50 deg or more); under the slip the model predicts -49.6 deg at ff_hot against the transistors' -39.9 deg (``signoff sim`` of the model and loop benches on a patched copy, ff_hot). tests/test_model_bench.py holds a ringing step that gives the window.
   * - 17
     - The generator's w is per finger, so passing the netlist's W draws nf times too much.
     - minor
     - The script divides W by nf, and refuses a device whose fingers do not split evenly into its drawn units.
     - LVS in signoff/hatba_core.toml; tests/test_layout.py.
   * - 18
     - A dummy that shares a live diffusion stays in as an extra device.
     - minor
     - Every dummy has all its terminals on one net (its body net).
     - LVS in signoff/hatba_core.toml.
   * - 19
     - Crossings added to signoff/hatba.toml would run in CI, and a new file in signoff/ must include locked limits of its name.
     - minor
     - ``make crossings`` writes its own configuration under build/.
     - ``make crossings``, recorded in runs/ (Crossings); tests/test_crossings.py.
   * - 20
     - The plan's 100 V/us slew is not what the sizes give.
     - minor
     - The model takes the slew rate from o2 in the extracted core's own 0.8 V step, between 20% and 80% of its swing, times the follower's gain. It reads 46 to 62 V/us differential over the corners, below the 81 V/us of the tail current over Cc, because o2 does not slew for the whole step.
     - model bench at every corner (runs/model.md, slew column); tests/test_model_bench.py (a 50 V/us ramp).
   * - 21
     - CPU time per run grows ten to fourteen times on the extracted core.
     - minor
     - Measured again on the extracted core before the faults were added.
     - The record CPU time of each bench in runs/.
   * - 22
     - The sign-off noise bench gives one point at 1 MHz, so a noise-density curve cannot come from it.
     - minor
     - The datasheet's noise curve comes from the model, tagged model, with the pair's share from a .noise sweep of the schematic leaves from 1 kHz to 100 MHz.
     - ``make datasheet`` (doc/img/noise.png); the model's 1 MHz figure against the noise bench in runs/model.md.

Review of the linearity and crossings plan
------------------------------------------

With the specification met on the extracted core, the plan's section beyond the specification (linearity at the band edge, margin at the crossings, the whole IP and its views, and gain steps as then planned) was read once against the as-built netlists, the recorded runs and the last sign-off run's loop data, scaled by arithmetic; no simulation was run for the review itself. Gain steps were then taken out of the plan, so findings 24, 26, 28 and 29 have no design answer here: they stand as recorded until gain steps come back. Findings 27, 30 and 32 were answered when the whole IP was drawn with its views and characterised.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - Doubling the OTA's unity-gain frequency at the same Cc would cost the phase margin at ff_hot and ff_cold; at 60 deg the loop gain can grow only about 1.36 times at ff_hot, worth about 7 dB of IM3.
     - serious
     - Each lever was measured alone at ss_hot and ff_hot before choosing: Cc cut to the 60 deg limit gave 6.4 dB at ss_hot, a smaller pair (less capacitance on vx) none. The pair's own linear range was widened instead, by twice the current and a resistor in each source leg, with Cc cut from 2.77 to 2.32 pF a side.
     - runs/im3.md (levers and three attempts); the loop bench at every corner; the im3 row at every corner on the extracted core.
   * - 24
     - At gain 1 (as then planned) and ss_cold, outputs released from 0 V could leave the drivers off.
     - serious
     - Gain steps are out of the plan; nothing was built for this finding.
     - The start-up bench's four cases at every corner stay in CI for the one gain that exists.
   * - 25
     - Lowering the pair's gm/ID at the same gm puts about 255 uA through each CMFB share, which would take dda_headroom at ss_cold to about 0 mV and move the CM loop.
     - serious
     - The pair runs at twice the current with degeneration, the CMFB shares and the DDA scaled to it, the DDA's degeneration kept at l 60 um (its halving cost the CM margin, see the notes), and the fixed share made L 2 and balanced against the DDA's diode.
     - dda_sweep and loop benches at every corner in CI; make crossings (runs/crossings.md) for the crossings.
   * - 26
     - Switches at vx conduct near threshold and would spoil HD3 at other gains.
     - serious
     - Gain steps are out of the plan; nothing was built for this finding.
     - None.
   * - 27
     - Once hatba has its own layout, the noise bench's resistor finder would stop on a flat extraction.
     - serious
     - The finder reads the flat form too: where the netlist defines no hatba_core, it takes the poly resistors of the flat hatba and strips the xcore\_ prefix from their nets. The whole IP also repeats the core's probe labels at its top level as xcore_vxp and the rest, because the flat extraction otherwise left the feedback resistors' mid nodes unnamed.
     - The noise bench at every corner on the whole IP's extraction in CI; tests/test_measure.py (the schematic, the flat core and the flat whole IP, and a whole IP that is not flat or is missing).
   * - 28
     - At gain 1, vx and the pair's sources sit lower and the tail margin at ss_cold would fall.
     - minor
     - Gain steps are out of the plan. The degeneration's 23 mV drop was checked through the headroom row: the tail keeps about 64 mV at ss_cold.
     - oppoint bench at every corner (headroom row) and at the crossings.
   * - 29
     - A switched Cc unit floats while idle and dumps charge into o1 on entry.
     - minor
     - Gain steps are out of the plan; nothing was built for this finding.
     - None.
   * - 30
     - An xschem symbol with no schematic expands as an empty subcircuit.
     - minor
     - xschem/hatba.sym names cells/hatba.spice through its spice_sym_def, so xschem writes an include of the real subcircuit in place of an empty one.
     - tests/test_xschem.py netlists a schematic that places the symbol, with xschem in batch, and fails on a wrong pin order, a missing include or an empty subcircuit; planted copies with swapped pins and with no spice_sym_def are caught.
   * - 31
     - A row holding the model's IM3 within 3 dB would rest on two corners.
     - minor
     - The model bench prints its IM3 at the im3 bench's two tones at every corner, and ``make model`` records it beside the transistors'. Once the model's pair was held to the pair block's cubic it agreed within 1.6 dB at all five corners, and the row model_im3 now holds it within 2 dB at every corner with lp low.
     - ``make model`` (runs/model.md on 4601bab, distortion table); the model_im3 row at every corner; tests/test_model_bench.py and tests/test_model_record.py.
   * - 32
     - The planned characterisation benches would double CI's CPU time.
     - minor
     - The im3, psrr, cmrr and slew benches joined CI; the compression and common-mode sweeps and the mismatch rejection are make targets recorded in runs/. CPU time of each new bench was measured.
     - runs/bench_cpu.md; ``make compression``, ``make cm-range`` and ``make rejection``.

Review of the low-power mode
----------------------------

The low-power mode was read once against the bias block and the recorded runs before it was built; it found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - A second ibias diode joined through a minimum switch in its gate and drain path drops about 27 mV at ss_cold, so every mirror would run at 65% rather than 50%, and a power ratio checked only at tt would miss it.
     - minor
     - The second diode's gate sits on the ibias node, and its two switches (lp and en) sit in its drain only, so their drop costs it Vds and not current. The supply power of both modes comes from one bench at every corner, and its ratio is held to 55% or less.
     - modes bench at every corner (lp_power_ratio row, 47.1 to 48.4% by ``signoff sim signoff/hatba.toml modes`` on the extracted IP); the planted fault lp_always_on, caught by that row.
   * - 34
     - In the low-power mode the feedback string's current does not halve while the follower's bias does, so the follower's share of HD3 grows, most at ff_hot.
     - minor
     - The mode's HD3 row runs at ff_hot as well as ss_cold and ss_hot.
     - hd3_half bench with lp high at ss_cold, ss_hot and ff_hot (lp_hd3 row, worst -54.7 dBc at ff_hot by ``signoff sim``).

Review of the damped output stage
---------------------------------

The damped output stage, the model's distortion and gain steps were read once against the as-built netlists, the recorded runs and the last sign-off run's loop data, before the stage was changed. The three findings below bear on the damped stage. Findings 37 to 42 stay with the gain steps, which are not built yet, and finding 43 is answered with the model's distortion in the last section.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - The plan blamed the ring near 200 MHz on the Miller branch as an active inductor on o2, but with its own values the branch alone gives a Q near 0.6 and no peak, and its lever "less C1" would raise the Q.
     - serious
     - The cause was measured before a lever was chosen. The o2 impedance, with Rz and C1 halved in turn and with the loop opened at vx, and the follower's input admittance with its real load show that the branch with the follower's measured conductance (-0.63 to -0.71 mS where o2 rings on its own) accounts for the open-loop Q within 20%, and that the main loop, whose phase crossing sits at the ring, multiplies it by 1.5 to 1.9. Halving C1 raised the Q as the finding says. The stage gained a differential RC damper on o2 and Cf across each Rf.
     - resonance bench (``signoff sim signoff/hatba.toml resonance``) at ss_cold and ff_cold on the schematic and the extraction, and the lever survey, both in runs/resonance.md; the dm_gain_margin, cm_gain_margin and closed_loop_rise rows at every corner in both modes.
   * - 36
     - Gain 1 would carry 1.48 times the loop gain; on the undamped loop that leaves 6.1 dB of gain margin at ff_hot, and a stage that only reaches the 10 dB row would leave gain 1 near 6.6 dB.
     - serious
     - The damped stage aims at 13.5 dB of gain margin and 64 deg at ff_hot in both modes. Gain steps are not built.
     - loop bench at ff_hot in both modes, recorded in runs/resonance.md against the aim.
   * - 48
     - The o2 test planned on the schematic would miss the extracted o2-to-source coupling and the p-well capacitance on the follower's source, while the Q was measured on the extraction.
     - serious
     - The impedance and admittance runs were made on both netlists. The extracted coupling and p-well capacitance are counted in the follower's admittance; neither raises the Q, and the extraction rings at a lower Q than the schematic.
     - resonance bench with and without ``--schematic`` at ss_cold and ff_cold, in runs/resonance.md.

Review of the model's distortion
--------------------------------

Finding 43 of the same read bears on the model's distortion rows, which were built once the damped stage was final. The mechanism was found first, on the schematic leaves with one part made ideal at a time (runs/hd3_mechanism.md), and the model then carried it.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - A row holding the model's HD3 within 3 dB at every corner would be judged at tt and the fast corners, where the core gives -75 to -79 dBc and agreement follows second-order effects; a row on the model's settling with lp high would sit in finding 8's ringing band (lp margin 58.5 to 66.9 deg, errors of 31 to 49% before the damped stage).
     - minor
     - model_hd3 and lp_model_hd3 hold the model's HD3 within 3 dB at ss_cold and ss_hot, against the extracted core in the model bench; the other corners are recorded, and agree within 1.6 dB in both modes. lp_model_settling holds the settling with lp high within 15% at every corner. It is met at ss_cold only and listed in signoff/pending with its worst figure (44.9% at ff_cold) after three recorded attempts: the extracted lp step does not ring across the band but overshoots after it slews, because the falling driver is starved of current, which the model's fitted poles do not hold.
     - ``make model`` (runs/model.md on 4601bab) in both modes; ``make hd3-mechanism`` (runs/hd3_mechanism.md, the step with lp high at tt and ff_cold); runs/lp_model_settling.md; the planted fault model_error_dropped, caught by model_hd3.

