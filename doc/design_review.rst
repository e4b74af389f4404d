Design review
=============

The plan was reviewed once before any circuit existed. Each reviewer worked concrete cases
through the plan by hand and reported only faults that a case could show. The table keeps each
finding with its fix and the run that covers it. Where the built design departs from the planned
fix, the departure is noted.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Transfer at every corner with a plain triode resistor at 0.6 V of overdrive: the quartic
       term of the squarer does not cancel in the quarter-square difference and leaves 3.6 to
       6.2 % FS of residual.
     - blocker
     - An rppd resistor in series with each triode device, carrying about 60 % of R at tt. Built
       with 12 kOhm of rppd and a 6/4 um triode device. The channel transfer gives 0.94 % FS at
       tt, 0.69 % at slow and 1.76 % at fast on the schematic, with vg at most 2.61 V at slow.
     - Row linearity at every corner; crossing run of transfer at ss, 3.0 V, 125 C printing vg
       (``make crossings``)
   * - BOTA at slow with a common mode of 1.2 to 1.8 V: the pins leave the range of either input
       pair type and Gm leaves its window.
     - major
     - Input common mode 1.0 to 1.4 V, PMOS-input loop amplifiers.
     - Crossing runs of transfer and bota_loop at common mode 1.0 and 1.4 V at slow
       (``make crossings``)
   * - Full-scale transfer with 50 uA per BOTA: the standing current falls below I_FS and a
       follower cuts off.
     - major
     - Standing current 1.2 I_FS in every branch.
     - Rows gain and linearity at full range
   * - Multiplier bandwidth with the sizes that the offset budget forces: about 2.7 MHz.
     - major
     - Standing-current accuracy in the NMOS sinks, rppd degeneration on the signal copies, pole
       list from the real sizes. The squarer pair was cut to 128 um2 a side to hold the node pole.
     - Row bandwidth at every corner
   * - Supply current at the fast corner, where bcs rppd raises every bias by 11 %.
     - major
     - Per-branch budget with the 1.11 factor. The reference hands 5 uA to each block, and the
       current conveyor gives half the product current into 140 kOhm.
     - Row supply_current at every corner
   * - Transfer at the hot corners with opposite full-scale inputs: vt at 0.35 V puts the
       conveyor's output sink out of saturation.
     - major
     - vt window 0.55 to 1.55 V about 1.05 V, and the buffer makes vout = 2 vf - 0.6 V.
     - Row linearity at fast; vt_min_v and vt_max_v printed by transfer
   * - Offset at slow with 30 samples: a design on its budget reads above 5 % for about one seed
       set in four, and the reference OTA offset was left out.
     - major
     - Budget at slow with 3 x 1.21 sigma + mean within 5 %. The squarer pair was cut from
       300 um2 to 128 um2 for bandwidth, so this row is expected to be tight; see
       signoff/pending.
     - Row offset with 30 samples at every corner
   * - Startup with the reference stuck at zero or vg below the triode threshold: vout never
       moves and a settling figure reads zero.
     - major
     - Run to 3 ms, final value from the last 0.5 ms, and no figure unless the final value lies
       in 2.22 to 2.38 V with I_ref and vg in their operating windows.
     - Row startup at every corner; planted fault that disables the servo start-up circuit

Second review
-------------

A second reading of the plan against the specification found six more cases. Each was checked
with the shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Random mismatch alone uses up the gain window: the servo takes I_S as the small difference
       of two replica currents, and the gain row has no samples.
     - major
     - Held. The first cut gives gain sigma 0.19 1/V (6 %) over 30 samples at tt. Open with the
       mismatch work; see signoff/pending.
     - Own row gain_mismatch, 30 samples at tt
   * - No configuration judges the drawn core, so the extracted rows could pass on the schematic.
     - major
     - Held for the plan. The core is not drawn yet; the layout configuration of kind analog comes
       with it, and the extracted rows stay listed until then.
     - signoff/pending (mult_core_layout, extracted_rows)
   * - The BOTA follower has no headroom under a degenerated copy mirror at slow with 1.4 V of
       common mode.
     - major
     - Held for the plan's followers. The BOTA as built has its loop amplifier drive the
       degenerated PMOS output device, with the copies on the same gate line.
     - Crossing runs of transfer and bota_loop at common mode 1.0 and 1.4 V at slow
       (``make crossings``)
   * - A 10 us supply ramp can start the loops through coupling alone, and the order of vref and
       vdd was not stated.
     - major
     - Held for the plan. Two more start-up benches: a 5 ms supply ramp, and vref rising 1 ms after
       vdd, each timed from the instant both are valid, with the same operating-state checks.
     - Own rows startup_ramp and startup_late at every corner
   * - The trim code has no neutral value, sign or bench.
     - major
     - Held for the plan. The DAC is not built yet; its neutral code, sign, step and a bench over
       all 32 codes at each corner are written into its pending row.
     - signoff/pending (trim_dac)
   * - The plan's pole list gives 5.2 MHz at tt and 4.7 MHz at fast, not 6 MHz.
     - major
     - The arithmetic held for the plan. The built core measures 8.06 MHz at tt and 6.90 MHz at
       fast on the schematic; the extraction allowance waits for the drawn core.
     - Row bandwidth at every corner; signoff/pending (extracted_rows)

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, and its clean-clone CI run was repeated. It met
every locked row at every corner on the schematic except offset, and missed the project's gain row
with mismatch. These cases went into the matching and layout work.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Gain with 30 mismatch samples at tt: sigma 6 %, 2.63 to 3.79 1/V. S1 and S0 reach the
       error node through three separate mirrors, and I_S was 1.64 uA against standing currents
       near 9 uA, so a copy error enters about five times.
     - blocker
     - Servo sense path rebuilt: R1 and R0 with their own devices at nine times the core's area,
       one PMOS mirror whose diode carries S0 only, I_S injected at the error node from a PMOS
       bank, I_T = 10 uA. Note servo-sense-path.
     - Project row gain_mismatch, 30 samples at tt in CI; ``make gain-mismatch-slow``, 30 samples
       at slow, recorded in doc/gain_mismatch_slow.md
   * - Offset with 30 samples: sigma 2.45 % FS at tt, 3-sigma bound 7.9 % FS at slow, led by the
       conveyor's mirrors, then the BOTA standing currents, the squarer pairs and the zero-level
       chain.
     - major
     - Contributor run by small-signal injection (``tools/contributors.py``), then the conveyor
       rebuilt with common-gate inputs and the BOTA output stage rebuilt for matched standing
       currents. Notes mismatch-contributors, conveyor-common-gate, bota-matching.
     - Locked row offset, 30 samples at every corner
   * - A loop bench takes its phase margin without checking the operating point, so a margin
       taken at a wrong operating point reads as a pass.
     - major
     - Every loop bench keeps the operating point of each of its two AC analyses and prints I_ref
       and vg from it, and the post script gives no figure when either lies outside their
       windows. On the extracted core a scratch deck whose Newton converged had one such
       analysis in the reference's zero-current state, and the check refused it (note
       extracted-float-nets).
     - Loop rows at every corner; tests/test_post.py, loop records away from their operating
       point in either analysis and records without their state
   * - bota_loop at slow with a 1.4 V input common mode gives no figure.
     - major
     - The loop benches find their operating point by dynamic gmin stepping first, with a
       pseudo-transient behind it (note extracted-float-nets). The reworked BOTA gives 65.1 deg
       there on the extracted core.
     - Crossing runs of bota_loop at 1.0 and 1.4 V at slow (``make crossings``, doc/crossings.md)
   * - Crossings covered only transfer and bota_loop.
     - major
     - Each block's shortest bench at every crossing of the ranges.
     - ``make crossings``, recorded in doc/crossings.md

Review of the matching revision
-------------------------------

A reader with no part in the revision checked the revised budgets against the specification by
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A shared squarer unit of 330 um2 adds about 0.6 pF on each squarer node, and the product
       bandwidth at fast falls to 4.3 to 5.1 MHz.
     - blocker
     - Departure: the core pair stays at 128 um2 a side, because at 200 um2 the schematic gave
       5.46 MHz at fast, below the 5.5 MHz floor kept for extraction. The offset share of the pairs
       is carried by the other groups instead. R1 and R0 have their own pairs at nine times the
       core's area.
     - Rows bandwidth (mult_ac) at every corner on the extracted core; core_bandwidth in the drawn
       core's configuration; row gain_mismatch
   * - The push current carries the largest hand sensitivity, and one NMOS bank cannot source it.
     - major
     - PMOS bank for push and I_S with 0.8 V of rppd degeneration; the pull turned round in NMOS.
       Push share 0.10 %, PMOS bank 0.09 % of gain in the contributor run.
     - ``tools/contributors.py gain``; row gain_mismatch
   * - Sinks that work into a squarer input sit lowest at the hot corner, so a sink sized at slow
       loses current at 125 C.
     - major
     - Every such sink sized at 125 C: pull units 0.30 V of degeneration and 0.17 V of vdsat
       against 0.72 V on the node at ff, 125 C, 3.0 V; BOTA sinks 0.549 V needed against 0.721 V.
     - Row gain at 125 C and 3.0 V; crossing of transfer at ff, 125 C, 3.0 V; benches/drains.sp at
       that point (note servo-sense-path)
   * - The one-mirror subtraction still multiplies its error by S0 + I_S.
     - major
     - I_S injected at the error node, so the diode carries S0 only; the mirror at 1120 um2 of gate
       and 1035 um2 of rppd a side; NMOS-input servo OTA. S0 mirror share 0.18 % of gain.
     - ``tools/contributors.py gain``; row gain_mismatch; row servo_pm
   * - R1's own R_p and triode device enter the gain like the push current and were in no budget.
     - major
     - R1's strips and triode devices repeat the core's units at nine times the area, W/L and square
       count kept. Shares 0.12 % and 0.16 % of gain.
     - ``tools/contributors.py gain``; row gain_mismatch

Review of the conveyor revision
-------------------------------

The conveyor was rebuilt with common-gate inputs (note conveyor-common-gate). One reader with no
part in it worked cases through the revised plan with single-device and block runs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D2's common-gate device leaves saturation at slow with full-scale inputs (dn2 0.82 V, in2
       0.81 V) with D2 at 6/3 um over 60 kOhm.
     - major
     - D2 at 12/3 um over 30 kOhm; dn2 stays at 1.41 V or more.
     - Row linearity at slow; crossing runs of transfer
   * - The zero-level sink's channel-length modulation could move the zero level over corners.
     - major
     - Checked and found to close: offset means of +0.24, -0.11 and +0.57 % FS at tt, slow and
       fast, +0.10 % FS at ff, 125 C, 3.0 V and +0.04 % FS at ss, 125 C, 3.0 V.
     - Row offset at every corner; crossing runs of the offset bench
   * - The plan's headroom table still gave the squarer drains at about 2.3 V, where the
       common-gate inputs hold them near 1 V.
     - minor
     - The headroom of the servo OTA's NMOS pair and of the replica drains was recomputed at the
       new level; both close.
     - benches/drains.sp at tt, slow and fast (note servo-sense-path)

Review of the servo and BOTA departures
---------------------------------------

The servo sense path and the BOTA output stage as built depart from the plan's matching revision
(nine times the core's area in the replica, R0 without R_p or triode part, common-gate replica
drains, a resistive supply node with copy pairs in the BOTA). A reader with no part in them was
given the specification and a plan that described the three revised blocks, and worked cases by
hand and with single-device and small-circuit runs on the kit. No fault failed a row. The
findings:

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - BOTA supply node at a 1.4 V input common mode, 3.0 V and 125 C: the 1.5 MOhm resistor turns
       each 1 % of tail-to-sink ratio error into 0.18 V of drop. A 3-sigma drop of 0.70 V leaves
       the master 0.32 V from source to drain, below its knee, and the BOTA gain rises by about
       1 % and its linearity error to about 0.5 % FS.
     - minor
     - Held: short of the gain and linearity rows. The drop's mismatch enters the gain row with
       mismatch samples, and the crossings gain a run at fast, 125 C, 3.0 V with a 1.4 V common
       mode.
     - Row gain_mismatch (BOTA devices sampled); ``make crossings`` rows at fast_hot_low with
       vcm=1.4
   * - The replica's input resistors used 1/46 um strips where the core arm is two 1/23 um strips,
       so the head resistance per square differs: the replica R_p sat 0.47 to 0.70 % below the
       core's over temperature and rppd corner, about +0.6 % of gain and 0.13 % of corner spread.
     - minor
     - R1's resistors are now three strings of six 1/23 um strips, the core's strip at its square
       count and nine times its area. A test checks that the replica's strip is the core cell's.
     - tests/test_replica_netlist.py; row gain at every corner
   * - The shares listed in the plan do not add up to its total for the channel's gain sigma: the
       servo alone is 0.52 % and two BOTAs at 0.445 % each give 0.82 % before the core.
     - minor
     - The total is taken from the contributor run of the whole channel, which sums every device.
       It stays under the 1.2 % target.
     - ``tools/contributors.py gain`` (note mismatch-contributors); row gain_mismatch
   * - The gain formula as written in the plan omits the 2:1 of the conveyor's output unit into
       vt, so it gives 6.72 1/V with the plan's ratios instead of 3.36 1/V.
     - minor
     - The formula in the documents carries the half-scale output; the fitted gain of 3.2 1/V
       sits 4.8 % below the ideal 3.36 1/V, through the quartic's share and the servo's reading of
       it.
     - Row gain at every corner

Checked and found to close: the headroom of I_S at the error node (at least 0.44 V across the
unit at ff, wcs, 125 C); the servo's vg range (2.17 to 2.67 V needed, 0.33 V left to the output
device at 3.0 V); the pull units (lowest falling input 0.665 V, 1 % loss only at 0.42 V); push and
R1 pair compliance; the start-up detector's release margin (at least 0.59 V); the supply clamp's
leakage (46 pA at 0.62 V); leakage into ps1 at 125 C (below 0.01 % of gain); the servo and replica
shares recomputed from the kit's mismatch constants (0.52 % in all); the supply current (13 uA of
margin at fast, which already carries bcs rppd); and the start-up time (about 255 us by hand).
The reader did not run AC or transient simulations, the whole channel, or the extracted core.

Review of the offset trim and the model
---------------------------------------

The trim DAC and the model changed the plan, so a reader with no part in them was given the
specification, the plan and a description of the two, and worked cases by hand and with
small-circuit runs of a DAC rebuilt from that description (corners, crossings, 110 mismatch
samples at tt). No case failed a row of the DAC. The findings:

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - In plain ngspice with the kit's mismatch libraries every ``reset`` draws the mismatch
       again, so a search that changes the code by alterparam and reset would read a new sample
       at each code (sigma about 1 % FS between readings).
     - major
     - No change. The sign-off runs each sample with a fixed seed, and the draw repeats at each
       reset: in the 30 samples of trim_search at tt, vg after each reset equals vg before it to
       1e-9 V, the step read from codes 00000 and 01111 has a sigma of 0.003 % FS, and the
       untrimmed reading equals the offset bench's settled output of the same sample to 1e-6 % FS.
     - Row trim_search (30 samples at tt); offset bench with 6 samples at tt against the same
       seeds
   * - The model's trim term as described, sign times code times step with a signed code, raises
       the output for negative codes.
     - major
     - The model reads the sign pin and the magnitude separately (trim4 high lowers the output).
       model_dc compares model and channel at zero input with 01111 and 11111.
     - tests/test_model.py (sign-magnitude codes on the compiled model); model_dc trim_err_pct at
       every corner
   * - V_Z taken from the whole channel at zero input makes the agreement at zero input exact by
       construction and leaves the offset out of the prediction.
     - major
     - V_Z is the zero level of the conveyor, filter and buffer deck with the squarers at zero
       input (1.50196 V at tt against 1.50189 V from the channel).
     - Row model_agreement at every corner
   * - A squarer fit over the transconductor's full scale alone (+-5 uA) leaves up to 1.2 % FS of
       model-form error at ff, bcs rppd, 125 C, because the grid drives each squarer to +-10 uA.
     - minor
     - The squarer sweep covers 1.05 Gm (1 V), past the largest node current of the grid.
     - Row model_agreement at fast
   * - No bench gives the step in output volts, and the conveyor's transresistance is half the
       vt-to-output figure, so a step taken from it would be half the true one.
     - minor
     - The model's block deck carries the trim DAC into vt and reads the output at 00000, 01111
       and 11111.
     - model_dc trim_step_up_mv, trim_step_down_mv and trim_err_pct
   * - The 1/80 um unit sinks and the 4/20 um turn-round lie beyond the kit's 10 um model length.
     - minor
     - Units are stacks of four 2/10 um devices against thirty 2/10 um fingers, and the
       turn-round is two 4/10 um devices in series.
     - Rows trim_step, trim_range_up, trim_range_down and trim_monotonic at every corner;
       doc/trim_mismatch.md

Checked and found to close: step 0.338 to 0.359 % FS and range at least +-5.06 % FS over corners
and crossings of the rebuilt DAC, with vt held at 0.55 and 1.55 V; under 110 mismatch samples the
largest step 0.385 % FS, the smallest 0.314 % FS and no step the wrong way; the two neutral codes
agree and leak at most 41 pA at ff, 125 C, 3.6 V (0.0015 % FS); the supply current grows by 1.4 to
1.6 uA; the slowest code change (00000 to +1) settles in about 22 us. The reader did not run the
whole channel, the benches' CPU time or the trim search's operating points.

Cases of the margins work
-------------------------

The margins work (operating points, stretch linearity, supply current, bandwidth, supply
rejection) found these cases with single benches and the crossing runs. Each row names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Operating points of outbuf_loop and supply, and before them of transfer and bota_loop at
       some corners, were found only by ngspice's pseudo-transient, and a change of the squarer's
       R_p strips timed out in it at five runs.
     - major
     - Open. A hand nodeset of the loop nodes with plain Newton first was tried and withdrawn:
       gmin stepping from it failed or landed in the servo's railed state at runs that changed
       with the nodeset's vg. Every post script prints op_method.
     - op_method in every run; signoff/pending item operating_points;
       doc/notes/operating-points.md
   * - At slow, X at 1.4 V and Y at 1.0 V of common mode with Vx = +0.5 V and Vy = -0.5 V, reached
       by alter from the preceding points: every stepping method failed, then the transient
       operating point stopped on a too small timestep.
     - major
     - Found by gmin stepping from the nodeset at -0.628 % FS; kept as a bench.
     - Bench common_mode at every corner, ``make crossings``
   * - The servo has a railed solution, vg at vdd, that gmin stepping can reach from a start
       near its operating point.
     - major
     - None yet; the post scripts refuse the state (I_ref and vg windows). A servo without that
       solution is the next step.
     - Post-script state checks in every channel bench
   * - The E-source tables of the transfer and model_dc walks round off their break points, so
       the grid corners where both inputs share a sign were applied at 0.475 V.
     - major
     - Open: B-source pwl walks reach the grid (benches/transfer_fine.sp); moving the locked
       rows' bench to them waits for robust operating points.
     - signoff/pending item transfer_grid; doc/linearity_fine.md

Review of the margins changes
-----------------------------

One reader with no part in the margins work was given the specification and a plan of the four
changes (the squarer with R_p of 13 kOhm and R_cm of 39 kOhm across each triode device, the
conveyor's branch devices at 10/2.5 um, the bias cut, and the supply-rejection paths). It worked
cases by hand and with single-device and replica-pair runs on the kit. It found no blocker.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 100 mV peak to peak on vdd at 20 kHz: vg follows the supply through the servo's PMOS
       output stage, the squarer gain moves by -1.84 /V of vg at tt (-2.28 /V at ss, 125 C, wcs),
       and the filter passes 0.24 of it, about 35 mV peak to peak at the output at tt against
       2 mV. vdd to vg must stay below -27 dB at 20 kHz.
     - major
     - Open: an NMOS common-source output stage for the servo, referenced to vss, with the OTA
       inputs swapped to keep the loop sign, servo_pm and start-up shown again. The bench reads
       2.31, 1.71 and 3.08 % FS at tt, slow and fast.
     - Row supply_rejection (pending); doc/notes/supply-rejection.md
   * - The bias cut cannot be recomputed from the plan: only the bias lines give an old value,
       and it does not show that a BOTA branch carrying the R_D signal keeps its standing
       current above full scale at bcs, -40 C.
     - minor
     - The supply_blocks bench gives the current of every block pin from a settled transient
       (note supply-current-cut has the table before and after); the rows gain and linearity hold
       the full-scale grid at every corner, and the crossings include bcs at -40 C.
     - supply_blocks by ``signoff sim`` at each corner; rows gain, linearity; ``make crossings``
   * - The plan's linearity and bandwidth figures predate the bias cut and do not say that they
       are extracted; halving the BOTA tails moves the BOTA loop poles.
     - minor
     - The changes were taken out of the cells for the operating points, so the released figures
       stand; when they return, the core is redrawn and every figure is taken on the extraction
       with all of them in place.
     - signoff/mult_core.toml; rows bandwidth, linearity, bota_pm at every corner

Checked and found to close: vg at most 2.61 V (ss, -40 C) in a replica-pair run, at or below the
old vg at all seven corners tried; the triode devices stay in triode (53 to 139 mV of drop at
full scale); the replica error falls monotonically over vg from 1.6 to 3.6 V, so R_cm adds no
second equilibrium; the servo loop gain falls to 0.71 to 0.82 of its old value, so its margin
cannot fall; the conveyor devices keep their source-gate voltage; the 9.6 pF on the buffer's bias
line recovers in about 4 us after the supply ramp; the crossing current at bcs, -40 C is about
364 uA by hand; rppd over an n-well on vdd has no body dependence of note and breaks no rule of the
kit's DRC deck that the reader found. The reader did not run the whole channel or the extracted
core.
