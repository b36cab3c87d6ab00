Design review
=============

The plan of Babrix was reviewed before any circuit was drawn, by reading and arithmetic, against
ordinary operation, limits and mode changes, and the budgets. A second reading of the plan and the
specification added one case, and a reading of the first transistor design (its netlists and
waveforms, and runs at crossings and input levels beyond the four corners) added findings 16 to
18. A reading of the drawn core, the model and the datasheet, and of the plan for the straps, the
decoupling and the supply switching mode, added findings 19 to 27, of which 25 to 27 belong to the
supply switching mode and are covered by its first transistor design at typical. A reading of the
redrawn core, the decoupling arrays and the package rows, and one independent review of the plan
that followed, added findings 28 to 37. The table keeps each finding with the test or run of this
project that covers it, and every finding left unmet stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 25 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Branch skew adds to the null's loss term with sign, not in quadrature.
     - With 0.5 ohm switches and R_OUT = 20 ohm the null at tt was 25.8 dB with no skew and 22.6 dB
       at 8 ps, and mismatch draws both signs.
     - serious
     - Branch A lags by a gate load on its lag buffer, so the lag follows the switch devices. The
       dead time adds a load-dependent lead of 13 to 20 ps to branch A, so the lag was set by
       simulation for the deepest null at tt rather than to (R_A + R_B) / X.
     - null bench (skew_ps), rows null_typ and null_mismatch; dead-time note in doc/notes
   * - 2
     - The drain-efficiency peak near phi_c can't show.
     - Drain switching loss and branch B's harmonics do not depend on phi, so efficiency rises
       monotonically and its maximum lands on the sweep's edge.
     - serious
     - None found. The analysis and three attempts are recorded, and the row is recorded as out of
       reach in the locked limits.
     - sweep bench, row de_peak; efficiency-peak note
   * - 3
     - A C-only extraction leaves out the strap resistance, which the null and power feel.
     - Each 0.1 ohm per branch costs 0.37 dB of null in the first plan.
     - serious
     - The lag makes the null insensitive to strap resistance that both branches share. The drawn
       straps measure 0.9 to 1.2 ohm per switch in the RC extraction, well over the 0.1 ohm budget,
       and the RC run records what they cost (output power and efficiency at peak and phi_c, and the
       null at tt).
     - RC extraction run outside CI (``make rc``), note RC extraction of the core; pending
       (strap_resistance)
   * - 4
     - Two MIMs in series in path B leave a node with no DC path.
     - The operating point is singular, so every whole-amplifier bench is void.
     - serious
     - C_M and the resonator capacitor are one capacitor, C_B, in babrix_net. Every whole-amplifier
       bench runs an explicit operating point with ngspice's transient fallback switched off, and its
       post script refuses a run whose log shows the fallback.
     - every whole-amplifier bench; test_post (missing operating point, fallback in the log)
   * - 5
     - Branch B's harmonics reach the load and were missing from the budget.
     - Counting them as load power would read 47 % at phi_c and pass for the wrong reason.
     - serious
     - Drain efficiency is taken on the fundamental only.
     - test_spectrum (square wave of known harmonics); row de_phic
   * - 6
     - A model on the ideal law or on nominal capacitors misses model_phic.
     - The ideal law is 0.7 dB off at phi_c, and nominal MIM values 0.5 dB off at ff_cold.
     - serious
     - The model solves both lossy paths harmonic by harmonic, with path impedances from an .ac run
       of babrix_net at the corner, switch resistance from the core bench, and the branches from the
       extracted core's drains with their load-dependent edge shifts. It agrees with the transistors
       at phi_c within 0.23 dB at every corner.
     - row model_phic (model bench); test_model (lossless network against the P_OUT law, nominal,
       high and low capacitance against a nodal solution); the model note
   * - 7
     - Magic's per-finger netlist breaks the CPU budget.
     - About 3,700 fingers make a whole-amplifier run 50 to 100 times slower.
     - serious
     - The drawn core is signed off on the project's C-only extraction with parallel fingers merged
       (babrix/extraction.py, 1,816 fingers into 12 devices). A whole-amplifier run takes about 5 s
       with it, and tens of minutes with Magic's RC netlist of one device per finger.
     - test_extraction (merge widths, unlike devices apart, capacitors kept, garbled input);
       CPU time note
   * - 8
     - Kind models runs no DRC or LVS on the drawn core.
     - A wrong layout could be simulated unnoticed.
     - serious
     - signoff/babrix_core.toml, of kind analog, runs the kit's KLayout deck and Magic's full rules,
       netgen LVS, extraction and the core_ron row on the drawn core alone.
     - ``signoff run signoff/babrix_core.toml`` in CI; planted fault mp_row_unstrapped, caught by
       LVS
   * - 9
     - The slow corner was paired only with high capacitance, which raises output power.
     - At ss, 1.62 V, 85 C the first plan gave 15.7 dBm and 37 % at phi_c with low capacitance.
     - serious
     - ss_hot carries low resistance and capacitance, and R_OUT is 16 ohm.
     - rows pout_90 (16.06 dBm at ss_hot) and de_phic (36.4 % at ss_hot), extracted core
   * - 10
     - The null's detuning bound was understated, and ss_cold was missing.
     - Lossless detuning alone gives 24.3 dB with high and 23.7 dB with low capacitance.
     - serious
     - None found. The null row is unmet at ss_hot, ss_cold and ff_cold, three attempts are recorded,
       and the row is recorded as out of reach in the locked limits.
     - row null; null note in doc/notes
   * - 11
     - Nothing checks which branch leads.
     - With B leading, efficiency at phi_c falls from 40.6 to 29.1 % while am and law still pass.
     - minor
     - in_a leads by definition, and every whole-amplifier run fails when in_a does not lead in_b by
       2 phi within 1 degree. At phi = 0 and 90 degrees both orders give the same angle, so the
       phic, am, law and sweep benches are the ones that catch a reversal.
     - post order check in every whole-amplifier bench; test_post and test_spectrum in both orders
   * - 12
     - vdd below vddpa, and 1.98 V above the models' 1.95 V.
     - At vdd 1.62 V and vddpa 1.98 V the output PMOS is not fully off.
     - minor
     - Every corner sets vddpa equal to vdd. The peak bench prints the largest device voltages, which
       reach 2.06 V drain-source and 2.03 V gate-source at ff_cold with the extracted core, and the
       datasheet states both the rule and the excess.
     - peak bench (vds_max_v, vgs_max_v); datasheet, Absolute maximum ratings
   * - 13
     - Two figures could pass or fail for the wrong reason.
     - A drifting bias passes rx_startup if the end of the run is taken as final, and a signed law
       error trips the negative-figure rule.
     - minor
     - rx_startup takes its final value from an operating point at full supply and fails when the bias
       has not settled by the end of the run. The law error is a magnitude.
     - rx_startup bench; test_post (law error with unequal values in both orders)
   * - 14
     - Efficiency at phi_c has less margin than claimed once wiring counts.
     - Each 0.3 pF on out_a or out_b costs about 2 points, and 0.5 pF per branch reaches 35 % at
       ff_cold.
     - serious
     - The drawn core adds about 0.8 pF on each output net (797 and 822 fF on the redrawn core),
       2.7 times the budget, most of it coupling between the fingers' source and drain strips and
       between the output and its rail. The output switches were cut to 0.7 of their size and the
       nmos turn-on delayed, which keeps drain efficiency at phi_c above 36 % at every corner with
       the extracted core.
     - row de_phic on the extracted core; wiring figures from ``make extract`` in the note The drawn
       core; pending (output_wiring)
   * - 15
     - Once the null row is accepted as unmet, nothing guards the null, even at typical.
     - The null row covers every corner, so it can't be met and gates nothing. Losing branch A's lag
       load would drop the typical null below 25 dB with CI still passing. (signoff runs the
       null_mismatch row at typical only, so it does gate once met.)
     - serious
     - Project rows gate the null where the design holds it: null_typ (25 dB at tt) and regression
       floors at ss_hot, ss_cold and ff_cold. Without the lag load the null at tt is 21.9 dB and
       null_typ fails.
     - rows null_typ, null_mismatch, null_floor_ss_hot, null_floor_ss_cold, null_floor_ff_cold;
       planted fault cb_unit_missing
   * - 16
     - The output drains swing beyond the rails during the dead time.
     - The peak bench printed 2.06 V drain-source at ff_cold, and about 2.2 V at ss, 1.98 V, -40 C,
       where hot-carrier stress is worst; the kit documents its models to 1.95 V.
     - serious
     - The peak and phic benches print the excursion beyond vddpa and vss, and project rows bound it
       at 0.1 V at every corner. An earlier pmos turn-on cut it from 0.16 to 0.08 V at peak and from
       0.19 to 0.11 V at phi_c. The phi_c row stays unmet at ss_cold, because a shorter dead time
       there costs the efficiency row at phi_c. The datasheet states the device voltages.
     - rows excursion_peak (met) and excursion_phic (pending, four attempts recorded); note Drain
       excursion beyond the rails; datasheet, Device voltages
   * - 17
     - Branch B's harmonics reach the antenna port.
     - The third harmonic is about -16 dBc at peak and -8 dBc at phi_c at tt, and no figure reported
       it.
     - serious
     - The peak and phic benches print H2, H3 and H5 at the load in dBc. They gate nothing, since the
       external filter that a radio needs is the integrator's. The datasheet gives the highest level
       of each at the port over the corners (H3 reaches +3.0 dBm at ff_cold) and the rejection that a
       spurious limit asks of the filter.
     - peak and phic benches (h2_dbc, h3_dbc, h5_dbc); test_post (tones of known level); datasheet,
       Harmonics
   * - 18
     - The benches assume ideal supplies, and the IP has no on-chip decoupling.
     - With 1 nH in each supply feed and no decoupling, the typical null falls to about 21 dB, output
       power by 0.5 dB, and the device voltages exceed 2.3 V.
     - serious
     - One study outside CI with 1 nH and 0.1 ohm in each of vdd, vddpa and vss finds the decoupling
       that keeps the rows: 300 pF on each supply pair with little series resistance and inductance,
       and a low-inductance ground. The datasheet states it among the recommended operating
       conditions.
     - package study (``make package``), note Supply pins through a package; datasheet, Recommended
       operating conditions
   * - 19
     - The signed-off figures leave out the straps, which are ten times their budget.
     - The first drawn core's straps measured 0.93 to 1.21 ohm per switch against 0.1 ohm, and on its
       RC netlist at tt output power fell 0.7 dB, drain efficiency at 90 deg 6 points and the null
       from 47 to 29 dB; the core bench read 2.31 ohm on the RC extraction against 1.38 ohm C-only.
     - serious
     - The core was redrawn as one row of slices with stacked plates, and its straps fell to 0.67 to
       0.83 ohm per switch, of which 0.53 to 0.62 ohm is the access through the fingers' diffusion and
       licon contacts, which no strap can shorten. The metal straps (0.14 to 0.21 ohm) still miss the
       budget, and core_ron on the RC extraction reads 2.46 ohm at ss_hot, because meeting it needs
       about 3.2 mm of pmos, which costs drain efficiency at phi_c. The whole amplifier on the merged
       netlist with the straps lumped misses the ss_cold null floor, and excursion_peak and
       package_vds at ff_cold, and
       a longer lag that meets the floors costs de_phic at ss_hot, so the C-only netlist stays the
       signed-off one and the lumped figures are recorded beside it.
     - core_ron on signoff/babrix_core_rc.toml (pending, three attempts); ``make lumped`` and
       ``make rc``, note RC extraction of the core; strap_resistance and lumped_netlist on the pending
       list; test_strap_resistance and test_straps
   * - 20
     - The IP holds no decoupling, and the loop it needs can't be built outside it.
     - The datasheet asked for 300 pF within a 20 pH loop on the die side; without it the typical null
       falls to 16 dB and the device voltages reach 2.5 V.
     - serious
     - babrix_decap, MOS capacitance under MIM, is drawn and signed off on its own (345 pF and
       0.14 ohm at tt) and the top cell carries one array on vddpa and one on vdd. The package benches
       run in the sign-off with project rows for output power at every corner, the null at tt and
       the output devices' voltages at every corner.
     - signoff/babrix_decap.toml (decap_esr); rows package_pout, package_null, package_vds and
       package_vgs; notes The decoupling array and Supply pins through a package
   * - 21
     - An RC extraction in the core's configuration breaks the merged netlist.
     - ``make extract`` merges what the core's extraction writes, and Magic's RC netlist stops the
       merge script, so every sign-off would fail.
     - serious
     - signoff/babrix_core.toml stays C-only for the merge, and signoff/babrix_core_rc.toml includes
       it and sets rc for core_ron. ``make extract`` runs both extractions and lumps the RC
       extraction's strap resistance into a copy of the merged netlist.
     - CI runs both configurations after ``make extract``; test_extraction
   * - 22
     - Short-channel decoupling cells give a third of the density and ten times the fingers.
     - 300 pF in 40,000 um2 needs 7.5 fF/um2, and 0.15 um channels at the contacted pitch give about
       4.1 fF/um2 with the MIM, from some 14,000 fingers a supply.
     - serious
     - The unit cell holds 12 fingers of W = 20 um and L = 2 um under one MIM unit: 7.6 fF/um2,
       840 fingers and 70 MIM units an array. The whole amplifier simulates its merged RC extraction.
     - decap bench (capacitance_pf, esr_ohm) at three corners; the merged netlist checked against the
       RC netlist (note The decoupling array); CPU time note
   * - 23
     - The package benches can't see the loop inductance that decides them.
     - Magic extracts no inductance and the MIM model has no series resistance, so the benches see a
       0 pH loop; the package study gives 1.89 V of device voltage at 20 pH, 2.07 V at 50 pH and
       2.26 V at 100 pH.
     - serious
     - The supplies run over vss as stacked planes to the edge that the array abuts, and
       scripts/loop_inductance.py estimates each loop from the drawn geometry (vddpa 1.0 pH against
       the 20 pH budget, vdd 64 pH), which the package benches put in series with each array, with
       the series resistance of its RC extraction in the array's merged netlist.
     - package benches; test_loop_inductance (stacked plates, even collection, a narrowing plane,
       side-by-side strips, swapped and missing nets); note Supply loop inductance
   * - 24
     - The core ties both branches' output pmos to one vddpa, so one branch's supply can't be
       switched.
     - The supply switching mode needs each branch's rail on its own.
     - minor
     - The core's ports are in_a in_b out_a out_b vdd vddpa_a vddpa_b vss, each rail labelled along
       its own spine, and the top cell feeds each from its branch's rail switch.
     - LVS of signoff/babrix_core.toml; every whole-amplifier row
   * - 25
     - Charge returned by a switched rail moves the fixed supplies beyond the transition budgets.
     - A 60 pF rail moves 36 pC a step; 300 pF arrays dip vddpa and bump vddpa_lo by 0.12 V, 0.6 to
       0.8 dB on a branch that stays on that supply, ringing at about 205 MHz for tens of ns; 11 mm
       switch gates take 22 pC from vdd, a 70 to 150 mV dip that moves the output phase.
     - serious
     - No decoupling on the rail, the arriving gate ramped over about 5 ns, the switch drivers on a
       195 pF reservoir fed from vdd through a resistor. The drawn rail holds 35.3 to 44.4 pF at tt,
       but the load drains it during the break before make and none returns into vddpa_lo. Through
       the package the step of the supply currents itself moves the supplies by 2.0 to 6.0 % and
       delays settling to 12.6 to 26.2 ns over the corners, against 2 % and 10 ns: open, on the
       pending list (sign-off run of commit 62d5193).
     - amo_step and package_step print every supply's dip and bump, the returned charge and the
       output's amplitude and phase step at every corner; rows package_step_vddpa_dip,
       package_step_vddpa_lo_bump and package_step_vdd_dip; rail prints the rail's capacitance
   * - 26
     - Alignment in whole clocks leaves up to 12.5 ns of error against a 10 ns window.
     - A late hi/lo step at 1.5 times one branch's amplitude gives a 22 % error vector for up to
       12.5 ns.
     - serious
     - delay[2:0] aligns the selects in whole clocks and the baseband aligns the rest. The delay from
       the launching clock edge to the rail's midpoint is printed: 1.97 ns to vddpa_lo and 4.35 ns
       back at tt, 1.73 to 6.01 ns over the corners with the drawn switches (sign-off run of commit
       62d5193), and stated in the datasheet. The model runs the 16-QAM signal with half that spread,
       2.14 ns, as residual misalignment either way: 0.30 % EVM after predistortion at tt.
     - amo_step rail_delay_lo_ns and rail_delay_hi_ns at every corner; model evm_amo_pct, row
       amo_evm
   * - 27
     - The shoot-through budget can't be met as first written.
     - The switches' junctions (about 2.3 pF each) pass about 1.4 pC per 0.6 V step with no overlap
       at all.
     - minor
     - Only the charge through both switches while both gates are beyond their thresholds is
       budgeted: 0 pC at every corner, because a gate falls only after the other has passed about 1.0 V.
     - amo_step shoot_through_pc; project row amo_shoot_through at every corner
   * - 28
     - The lag that makes the null is centred on the C-only netlist, not on the one closest to the
       drawing.
     - A to B skew at phi = 0 at tt: 14.8 ps C-only, 8.6 ps with the straps alone lumped, 1.1 ps on
       Magic's RC netlist; null 47.6, 34.5 and 27.5 dB.
     - serious
     - The lumped netlist carries the straps, the drive nets, the drivers' own straps and the input
       nets, scaled to the corner, and is checked against RC runs of the skew. The lag set on it meets
       neither the null floors nor drain efficiency at phi_c on both netlists at once (three
       attempts), so the C-only netlist stays signed off with the lumped figures beside it.
     - skew bench on the RC, lumped and C-only netlists at tt, ss_hot and ss_cold; ``make lumped``;
       pending rows lumped_netlist and lumped_null_mismatch; note RC extraction of the core
   * - 29
     - Device voltages and excursion are read at the ports, beyond the straps.
     - On the lumped and RC netlists out_a and out_b are the ports, not the drains.
     - serious
     - The core's netlist names each output device's drain, source and gate nodes where it puts
       resistance before them; babrix.probes lists them for signoff's start-up script and the post
       script reads them. On the C-only netlist the figures are unchanged to the last digit.
     - test_post (device nodes, ports without them, missing nodes); excursion and package rows on the
       lumped netlist; the before-and-after run named in the note RC extraction of the core
   * - 30
     - package_vds holds its row by 1 mV, because the vdd loop has no return under it.
     - 2.0785 V at ff_cold against 2.08 V with the vdd loop estimated at 63.9 pH.
     - serious
     - A vss return on met3 under the vdd band in every column, joined in every slice to the nmos
       rows' vss: the loop is 12.9 pH and package_vds 2.0645 V at ff_cold, 15.5 mV under its row.
     - loop estimate; row package_vds; note Supply loop inductance
   * - 31
     - The datasheet's characteristics are the optimistic netlist's.
     - At 90 degrees the C-only figures are 0.3 to 0.8 dB and 3 to 5.5 points of drain efficiency
       above the lumped ones.
     - minor
     - The datasheet gives the lumped figure beside each whole-amplifier figure on the C-only netlist
       and names the worse of the two as the figure to design with.
     - datasheet, Electrical characteristics
   * - 32
     - The null and the efficiency at phi_c trade through the lag.
     - Each tenth more of lag load costs about 1.1 points of drain efficiency at phi_c at ss_hot on
       the lumped netlist.
     - serious
     - Not bought yet: a layout study on the core before its drivers' return, which cut the output
       wiring from 797 and 822 fF to about 611 and 634 fF, raised branch B's straps by 0.05 to
       0.06 ohm and the vddpa loop to 1.4 pH and was not kept; the switch width and the split
       driver's timing were not changed. The trade is recorded.
     - three records titled Lumped netlist with drive nets in doc/attempts; pending row output_wiring
   * - 33
     - A done-when that only records the honest null can close with the binding row failing there.
     - The C-only netlist's worst mismatch null is 30.5 dB while the lumped netlist's is 24.09 dB,
       two of 20 samples under 25 dB.
     - serious
     - The lumped netlist's worst mismatch null stands on the pending list with its figure, while
       CI keeps the C-only row.
     - ``make lumped`` (the null in 20 mismatch samples); pending row lumped_null_mismatch
   * - 34
     - Centring the lag on a netlist like the RC one costs more than phi_c can give.
     - The ss_cold floor on the lumped netlist is met at a lag load of 1.6, which takes drain
       efficiency at phi_c at ss_hot from 37.7 to 31.2 %; no lag meets the ss_hot floor there.
     - serious
     - The lag was set for the binding rows on the lumped netlist (a lag load of 1.2 meets
       null_mismatch there); on the C-only netlist, still signed off, that lag costs drain
       efficiency at phi_c at ss_hot, which gives way first.
     - three records titled Lumped netlist with drive nets in doc/attempts
   * - 35
     - The drive nets' lump, taken like the supply straps, measures the wrong path with the wrong
       weight.
     - The label of pg_a sits at the west end of a 188 um met2 bus that no slice's driver uses, and an
       even DC draw weights the gates unlike their delay.
     - serious
     - Each drive net is solved two-ended from the final drivers' drains to the output gates of their
       own slices and lumped as the gates' mean Elmore delay, R/3 on a uniform line; on the layout of
       commit 13dd96d the slowest gate's delay gave -6.81 ps of skew at tt against 1.10 ps on the RC
       netlist, the mean 1.13 ps.
     - test_straps (a line driven at one end and at both, parallel fingers, wiring, the far end of a
       distributed line at R C / 2, weighting by capacitance); skew against the RC runs
   * - 36
     - A vss plane under the vdd band would meet the loop budget on paper and change nothing.
     - A plane tied to vss anywhere counts as return in every slice while the drivers' current
       returns through the output rows.
     - serious
     - The loop script counts only return joined at the devices' end, and the drawn return is joined
       to the nmos rows' vss in every slice.
     - test_loop_inductance (a plane joined only at the array's end does not count, one joined at the
       devices' end does); loop estimate
   * - 37
     - Skew agreement at tt alone says nothing about the corners.
     - The kit's licon contacts move from 182 and 600 ohm to 296 and 789 ohm at res high and to 104
       and 411 ohm at res low, while Magic's RC netlist carries typical values.
     - serious
     - Each lumped part is split by material and scaled by the kit's corner parameters with their
       temperature coefficients; a second lumped netlist keeps Magic's values, and both are run
       against the RC netlist at tt, ss_hot and ss_cold.
     - test_strap_resistance (scaling at a typical and a high corner, Magic's values kept, garbled or
       missing netlists fail); skew runs at three corners in the note RC extraction of the core
