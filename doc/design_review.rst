Design review of the plan
=========================

The plan of the CAFVF regulator was reviewed against the specification before design, and each fault below came with a failing case from hand analysis, with no simulation. The plan was fixed for R1 to R5, and the later case S1 was checked by simulation on the first-cut circuit. Each row names the test or run that covers the case, and the figure that run gave on the first-cut schematic, before the repairs of the second part below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0 mA and 50 pF, gm_pass is barely above gm_EA, and a gate-to-vout capacitance of 1 pF to 3 pF leaves a damping factor near 0.13 at every corner.
     - serious
     - C_C from node a and C_M from the gate, both to the sense line, with M_EA at 10 uA and a 20 uA bleed on vout, chosen from the first stab runs and a grid of both capacitors.
     - The phase_margin row over 24 conditions (worst 48.6 deg at ss, 0 mA, 50 pF, 1.98 V, in signoff run) and the pole-zero table of ``make pz CORNER=tt`` in doc/notes/compensation.md (49.2 deg at 0 mA, 50 pF, 1.98 V).
   * - R2
     - The noise of the 2.5 uA reference diodes reaches M_B1 and M_B2 through the mirror ratios and adds 20 nV/rtHz to 48 nV/rtHz at the output.
     - serious
     - RC filters on vbn and vbp with small res_high_po resistors and large MIM capacitors, the vbp capacitor returned to vin, each line from its own diode.
     - The noise_100k row (worst 50.3 nV/rtHz at ff) and the per-device listing that the noise bench writes to noise_devices.md. At tt it gives 46.7 nV/rtHz in all, with M_B1 32.6 nV/rtHz, the vbn diode 18.0, R_F 11.0, M_B2 10.2 and the vbn filter resistor 8.5.
   * - R3
     - At ss and -20 C, I_EA falls by about a quarter, and the gate slews late on the 0.1 to 5 mA step, giving about 133 mV with 50 pF.
     - moderate
     - C_C adds its current to the gate pull-down, and the undershoot is watched at both load capacitances and every corner.
     - The undershoot row (worst 135.6 mV at ff with 50 pF) and one run outside CI at ss with 50 pF, ``make sim CORNER=ss CLOAD=50p``, which gave 113.7 mV.
   * - R4
     - An ideal load sink on vout before the supply exists drags vout to -1.2 V to -1.7 V through the junctions, and the operating point falls into a transient fallback.
     - moderate
     - During power-up the bench load is iload·min(1, v(vout)/1.35 V), and the ideal 100 ns step is used only in the step window.
     - The top, dc and iq benches use that load, and each fails when vout goes below -0.3 V (the top post script and the vfloor measure of dc and iq; a dc run at tt with 1 mA and 1.8 V gave a vfloor of -1.9 mV).
   * - R5
     - A model fitted only to loop gain, poles, output impedance and noise has no supply path, so a fault that feeds ripple into M_B2 cannot move its PSRR.
     - moderate
     - The model takes the gate's supply transfer, the current from vin into the gate node and the pass g_ds as parameters.
     - Covered when the model lands: the model_psrr row and the bias_ground_ref fault, both pending.
   * - S1
     - With C_C and C_M returned to vout, the feedback through them never crosses the probe between vout and vsense, so the stab bench reads the loop with those paths still closed.
     - serious
     - Both capacitors return to vsense, so the probe breaks every path. With them moved back to vout on a copy, the stab bench at tt and 1.62 V read 58.7 deg at 0 mA and 50 pF against 49.9 deg for the same circuit with all paths broken, and put the crossover near 1 MHz at every load.
     - The phase_margin row, whose probe now breaks every path, tests/test_netlist.py, which fails if a compensation capacitor of pass_array or cafvf_loop touches vout, and the compensation_on_vout fault of signoff/donreg.toml, which plants that slip and must be caught by the test.

Review of the first cut
=======================

The first cut was reviewed again once every binding row passed on the schematic, and findings F1 to F8 came from runs of its benches. Each row below gives the failing case as it was found, the fix, the test or run that covers it, and the figure of that run. Figures marked extracted are from ``signoff run signoff/donreg.toml`` with the drawn core extracted (commit ef6b8d8), and the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - F1
     - The undershoot row took the lowest vout only between the step and the release. At ss with 50 pF the release dipped 156 mV below the light-load level while the row read 113.7 mV.
     - serious
     - The figure is the lowest vout over the whole step test, after the step and after the release alike. R_M, 0.73 kOhm of res_high_po in series with C_M, lets the gate return quickly after the release.
     - tests/test_measure_bench.py (a signal that dips lower after the release than after the step) and the undershoot row at both load capacitances and every corner.
     - 134.2 mV at ss with 50 pF, extracted.
   * - F2
     - bias_start timed the bias block's own supply current. The mirrored currents that the regulator receives reached 10% of their final values at 26.9 us at ss.
     - serious
     - The bench times each delivered current, the slowest counting. The bias block presets, boosts and holds its lines at power-up (doc/notes/bias-delivered-currents.md and the other bias notes).
     - The bias_startup row, and the crossings of doc/notes/crossings.md.
     - 13.6 us at ss, extracted. 13.9 us at ss with 1.98 V in the crossings.
   * - F3
     - At ff, 85 C, 1.98 V and 0 mA, M_B2 kept 0.20 V against a V_DSAT of 0.29 V, and the zero-load line regulation was 31 mV/V.
     - moderate
     - M_B2 has 32 units at the same 20 uA, and the vbp mirror four times as many units, so its V_DSAT is 0.156 V.
     - ``make mismatch``, 200 fixed-seed samples of dc at tt (5 mA, 1.62 V) and at ff (0 mA, 1.98 V), in doc/notes/mismatch.md.
     - Line regulation 9 mV/V. On the extracted core, vout sigma 2.7 mV at tt and 2.3 mV at ff, worst samples 1.3380 V and 1.3574 V. Lowest V_SD of M_B2 over the samples 0.183 V.
   * - F4
     - The lowest margin lay between the row's load points, 47.5 deg at 20 uA with 50 pF at ss.
     - moderate
     - 20 uA and 50 uA join ``make pz`` and the pole-zero table, and R_M adds a zero near 24 MHz that lifts the low-load cases.
     - The pole-zero tables at tt, ss and ff in doc/notes/compensation.md, and the phase_margin row.
     - Lowest of the tables 51.3 deg at ss, 5 mA, 50 pF, 1.98 V (schematic). 52.0 deg at ss, 5 mA, 50 pF, 1.98 V, extracted.
   * - F5
     - The crossover near 2.6 GHz at 5 mA and 0 pF moved by 5.9 deg with 10 Ohm between the gate node and the pass units, and the capacitance-only extraction shows no resistance.
     - moderate
     - The gate bus is strapped on metal from both sides and vsense is a separate short trace from the load point. Their resistances were counted from the sheet resistance and squares and added to the extracted core.
     - The stab runs of doc/notes/layout-wire-resistance.md.
     - Gate bus 1.02 Ohm, vsense 1.09 Ohm. The margin moved by less than 0.05 deg at 5 mA, 0 pF and at 0 mA, 50 pF at every corner.
   * - F6
     - The rejection falls to 8.5 dB at 1 MHz and below 0 dB at 10 MHz, because above the loop's bandwidth C_M ties the pass gate to the output.
     - serious
     - Three recorded attempts (doc/notes/psrr-1m-attempt-1.md to psrr-1m-attempt-3.md): capacitance from the gate to vin, less C_M with R_M, and C_M against C_C. None met 15 dB and every binding row together. The psrr bench prints psrr_10m_db.
     - The psrr_100k row and the stretch row psrr_1m, which stays in signoff/pending.
     - psrr_1m 7.9 dB, psrr_100k 24.7 dB, both at ss, 5 mA, 1.62 V, extracted.
   * - F7
     - At ss with 50 pF vout reached 0.6 V at 8 us, was pulled back to 0 V and held there about 15 us, then rose.
     - moderate
     - The bias block holds vbc low until its lines have settled, and cafvf_loop holds the pass gate at vin from 0.4 V of supply until vbc is released (doc/notes/power-up-hold.md and doc/notes/pass-gate-hold.md).
     - top prints startup_fall_mv, held by the project's row startup_monotonic (at most 10 mV).
     - 0.15 mV at ss with 0 pF, the largest of six cases, extracted.
   * - F8
     - make deps installed Python packages into the system interpreter, which stops on a machine whose Python is externally managed.
     - moderate
     - make and .ci/run install the packages into a virtual environment under build/, and the benches' post scripts run in it.
     - .ci/run on a clean clone with an empty HOME.
     - make check passes in .ci/run on a clean clone with an empty HOME.

The per-device noise listing of the noise bench now counts each resistor's head part as well as its body.

Review of the drawn regulator
=============================

With every binding row met on the extracted core, the regulator was read again for what the table's spot figures do not show, and findings G1 to G6 came from runs beside the benches. Each failing case was then given a bench or a figure of its own and run once on the unchanged extracted core (commit 5b3398d, ``signoff sim signoff/donreg.toml`` of supply, noise, psrr and top at every corner), and those are the figures marked before. The figures marked after are from ``signoff run signoff/donreg.toml`` on the redrawn core with the gate drive, the supply feed-forward and the new hold (commit e92b18a, SIGNOFF OPEN), extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - G1
     - The output noise at 1 mA peaks at 66 nV/rtHz to 68 nV/rtHz between 2 MHz and 3.2 MHz at every corner, where neither noise_100k nor the integral to 1 MHz looks.
     - serious
     - The noise bench sweeps 1 kHz to 10 MHz, prints the peak from 100 kHz to 10 MHz, the 10 kHz density and the integral to 10 MHz, and lists the devices at the peak and at 10 kHz. The peak is lowered at its source.
     - The project's row noise_peak (at most 60 nV/rtHz, 1 mA, every corner).
     - Before: 67.9 nV/rtHz at 2.5 MHz (tt), 67.1 at 2.2 MHz (ss), 67.3 at 3.2 MHz (ff). 173, 169 and 171 nV/rtHz at 10 kHz. 165, 152 and 174 uVrms from 10 kHz to 10 MHz. After, with the vbc line shunted by R_FC and C_FC (doc/notes/noise-peak.md): the highest density of the band is the 100 kHz point itself, 49.3, 45.5 and 52.5 nV/rtHz. 178, 167 and 181 nV/rtHz at 10 kHz. 78, 71 and 82 uVrms from 10 kHz to 10 MHz.
   * - G2
     - A 1.62 V to 1.98 V supply step with 100 ns edges moves vout by hundreds of millivolts, and after a 2 us dip to 1.2 V vout overshoots because the gate has wound down in dropout.
     - serious
     - The supply bench, a gate drive with a transient stage that is off at rest, and a floor on the gate in dropout. The line step rests on the rejection at 1 MHz.
     - The project's row dropout_overshoot (at most 50 mV, 5 mA, 50 pF) and the stretch row line_step (at most 100 mV).
     - Before: dropout 355 mV (tt), 6.0 mV (ss, whose own supply is 1.62 V) and 591 mV (ff) at 5 mA and 50 pF. Line step 246 mV at tt, 5 mA, 50 pF, and 418 mV at worst (ss, 0.1 mA, 50 pF, falling edge). After: dropout 22.8 mV (tt), 0 mV (ss) and 64.0 mV (ff), so the row stands in signoff/pending at ff with its attempts. Line step below 100 mV at 5 mA at every corner and at every load at ff, but 357 mV (tt) and 841 mV (ss) at 0 mA and 0 pF, worse than before, because at light load the feed-forward and the pull-up lift the gate to vin after the rising edge (doc/notes/merged-core-transients.md). After the falling edge the output chatters for about 2 us at tt and ss, between 1.319 V and 1.385 V at worst, as the two halves of the drive trip in turn. Not mended.
   * - G3
     - After a brown-out to 0.5 V for 20 us, the bias hold releases on a fixed delay before the filtered lines have settled, and vout restarts above the accuracy window.
     - moderate
     - The release follows the lines and vg.
     - The project's row restart_overshoot (at most 30 mV, 0.1 mA, 50 pF).
     - Before: 94.9 mV (tt), 24.7 mV (ss) and 191.0 mV (ff). After, with the timer waiting for vbn to settle and vg held at vsh meanwhile (doc/notes/restart-hold.md): 2.2, 1.6 and 0.3 mV.
   * - G4
     - The 5 mA to 0.1 mA release overshoots by up to 181 mV, since the gate is pulled up by M_B2's 20 uA alone.
     - moderate
     - The pull-up half of the transient gate drive.
     - The project's row overshoot (at most 150 mV, 0 and 50 pF).
     - Before: 175.8, 164.6 and 181.4 mV at 0 pF, 145.3, 139.9 and 147.0 mV at 50 pF (tt, ss, ff). After: at most 66.9, 88.5 and 77.5 mV over both loads. The gate_pullup fault, which ties M_UP's drain to vin, fails the row.
   * - G5
     - The model's supply rejection leaves the transistors' by up to 3.65 dB between 4 kHz and 9 kHz, where the vg line's phase turns faster than two real poles allow.
     - moderate
     - Each line is fitted with a real pole and a pole pair, and the model bench prints the largest gap from 1 kHz to 10 MHz (doc/notes/model-bias-lines.md).
     - The project's row model_lines (at most 3 dB, 5 mA, 1.62 V, every corner).
     - Before: 3.14, 3.65 and 3.46 dB (tt, ss, ff). With the pole pair on the same core: 1.84, 1.11 and 0.53 dB. After, with the feed-forward in the model and the line gains refined on the closed loop (doc/notes/model-feed-forward.md): 1.75, 2.27 and 1.16 dB.
   * - G6
     - The datasheet generator re-derives corner columns and worst points that signoff's own table already gives, and its check that the run is current does not see the schematics, the configurations or the measurement code.
     - moderate
     - Open. The generator is to become a template filler over signoff's table and values. New plots already go into a script of their own, measure/plots.py.
     - Nothing yet.
     - measure/datasheet.py has 1,100 lines.

Review of the gate drive
========================

The drawn regulator with the comparator drive was read again from its waveforms and operating points, and findings H1 to H7 came from that reading. The plan of the drive that replaced it was then reviewed, and J1 and J2 are its findings. The figures before are those of the review, on the regulator with the comparator drive (commit dc8fd1f, extracted core), except H3's, which are from ``signoff sim signoff/donreg.toml dc top stab psrr --corner ff_cold`` on the same circuit with the fast-cold corner added (commit b1c86a4, extracted core). The figures after are from ``signoff run signoff/donreg.toml`` on the redrawn core with the continuous drive (commit d2dda92, SIGNOFF OPEN, extracted core), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - H1
     - After every falling supply edge the output limit-cycles at 5 MHz to 7 MHz, at every corner and load. C_FF cuts the PMOS feed-forward cascode off for about 2 us, and the comparator pull-up becomes the loop's pull-up.
     - serious
     - A continuous drive with no trip point, and an NMOS feed-forward cascode on vbc that conducts harder as vin falls (note Continuous gate drive).
     - The project's row settle (at most 5 mV from 2 us to 10 us after each edge) and the supply bench's count of reversals larger than 5 mV after each edge.
     - Before: 11 to 57 reversals within 10 us of the falling edge, swings up to 163 mV (ss, 0 mA, 0 pF). After: 2 to 4 reversals larger than 5 mV within 10 us of any edge at every corner and load (2 to 3 after the falling edge). settle 1.31 mV at worst after the falling edge, 2.69 mV at worst over every edge (ss, 0 mA, 50 pF, the dip's return).
   * - H2
     - At light load the supply events collapse or overshoot the output. The comparator pull-up lifts the gate past the pass device's turn-off, and the pull-down takes its supply from vsense.
     - serious
     - A pull-up in series with ten pass units, so that it cannot carry more than a tenth of the pass current, and a pull-down fed from vbn and the gate. dropout_overshoot widened to 0 mA and 0 pF.
     - The project's row dropout_overshoot (at most 50 mV, 0 and 5 mA, 0 and 50 pF) and the stretch row line_step.
     - Before: rising line step at ss, 0 mA, 0 pF +396 mV, then -841 mV. Dip return at 0 mA 332 mV to 400 mV. After: line_step at ss, 0 mA, 0 pF 152.0 mV, 201.7 mV at worst (ss, 0 mA, 50 pF), so the stretch row stands in signoff/pending. Dip return at 0 mA 139.0 mV (ss) to 175.8 mV (ff) and 44.4 mV to 50.1 mV at ff_cold, so dropout_overshoot stands in signoff/pending with its attempts. At 5 mA 45.6 mV at worst, met.
   * - H3
     - At fast process, -20 C and 1.62 V the dropout floor M_DX conducts at rest, so the output leaves its window. No corner ran this point.
     - serious
     - The locked corner ff_cold in every configuration, the temperature crossings in ``make crossings``, and the floor M_FL at the pass device's own drain voltage.
     - The locked rows vout_accuracy, function, psrr_100k, model_psrr_100k and model_lines at ff_cold, and the bias_ground_ref faults.
     - Before: dc 1.3103 V at 5 mA, top vout_heavy_v 1.2993 V, function 50.7 mV, psrr_100k 16.2 dB. model_psrr_100k 16.3 dB and model_lines 15.1 dB in the review's run. After: vout_accuracy 1.3482 V at 5 mA and 1.62 V, top vout_heavy_v 1.3482 V, function 2.93 mV, psrr_100k 21.2 dB, model_psrr_100k 21.6 dB and model_lines 0.62 dB at ff_cold, and both bias_ground_ref faults caught.
   * - H4
     - M_FF leaves saturation at ff, 85 C and 0 mA (0.084 V against a V_DSAT of 0.190 V), and M_B2 keeps 18 mV to 29 mV.
     - moderate
     - M_B2 feeds the gate alone, and M_FF moved to an NMOS beside M_CN, which needs none of the gate's distance from vin.
     - ``make headroom``, V_DS minus V_DSAT of M_B2, M_FF, M_FS, M_CN, M_B1 and M_EA1 at every process, -20 C and 85 C, both supply ends, 0 and 5 mA (note Headroom of the loop and the feed-forward).
     - After: ``make headroom`` at commit d2dda92, on the schematic: M_B2 keeps 31 mV at worst (ff, 85 C, 1.98 V, 0 mA), M_FF and M_CN at least 0.245 V, M_FS and M_B1 at least 0.212 V and M_EA1 0.777 V, every device in saturation at every point.
   * - H5
     - With the bias off the drive's nodes are undefined: liftb at 1.97 V against vin at 1.80 V, node a at -0.2 V to -0.38 V.
     - serious
     - While holdb is low, devices on holdb hold every node of the drive and the feed-forward.
     - ``make hold`` (benches/hold.toml), the core with holdb low and the bias lines forced to their preset and off values.
     - After: ``make hold`` at commit d2dda92, on the schematic: every held node within 36 mV of its rail (ff) and the gate within 1 uV of vin, at tt, ss, ff and ff_cold.
   * - H6
     - The quiescent current leaves 1.2 uA of margin (78.8 uA at tt).
     - moderate
     - The bleed cut from 20.7 uA to 12.9 uA, and the detectors replaced by one sense unit.
     - The iq row and ``make branches`` (note Quiescent current by branch).
     - After: iq 78.2 uA at tt, 1.8 uA of margin. By branch (``make branches`` at commit 5783f67): pass device 29.5 uA (bleed 13.4 uA, M_EA 12.8 uA, M_EU 3.2 uA), M_B2 28.1 uA, bias block 17.4 uA with the hold comparator cut after the release, M_R 2.85 uA.
   * - H7
     - In a 2 us dip to 1.2 V, vbc falls from 1.03 V to 0.70 V (ss, 5 mA) and vbn's filter is discharged, so the lines keep the dip for tens of microseconds and vout sits 39 mV low 2 us after the return.
     - serious
     - A low-threshold beta multiplier that keeps its current at 1.2 V, series switches that hold the vbn and vbp filter capacitors while vin lacks headroom, and a set sag of vbc in dropout (note Bias lines through a supply dip).
     - The settle row at the dip's return, and ``make budget``, each line's distance from its final value from 2 us to 10 us after the return (note Settle budget).
     - After: ``make budget`` at commit d2dda92, on the schematic: from 2 us after the return vbn, vbp and vbc are within 0.16 mV, 0.21 mV and 3.7 mV of their final values, and the lines move vout by 0.34 mV at most. settle at the dip's return 2.69 mV at worst on the extracted core.
   * - J1
     - The feed-forward's recovery after the dip draws 0.74 uA to 0.92 uA from the gate path 2 us after the return, 4.2 mV to 4.5 mV at vout, and a cascode gate with a time constant near 2 us makes it worse.
     - serious
     - The NMOS cascode takes vbc itself as its gate and has no filter of its own, so C_FF's recovery follows vbc alone.
     - ``make budget``, the feed-forward term at every corner (note Settle budget), and the settle row.
     - After: ``make budget`` at commit d2dda92: the feed-forward term is 0.095 uA at most from 2 us after the dip's return and 0.16 uA after the line edges, against 0.65 uA to 1.34 uA after the return at commit f5160b9, before the bias lines rode through the dip.
   * - J2
     - A detector on vout is a loop that the stab bench never opens, since the probe breaks only vsense.
     - moderate
     - Every tap of the drive, the floor's included, is on vsense.
     - tests/test_netlist.py fails on any transistor other than the pass device and the bleed that touches vout, and the compensation_on_vout fault.
     - After: the test passes on the design, and signoff's faults check catches compensation_on_vout (5 of 5 faults caught).
   * - K1
     - ff, high R and C, 1.62 V: the floor's rest current carries the supply into node a (psrr_100k 18.2 dB).
     - serious
     - M_FL's n-well on vin.
     - signoff/crossing.toml, fault floor_well.
     - After: 22.9 dB (signoff run of crossing.toml, e5e7c3f).
