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
