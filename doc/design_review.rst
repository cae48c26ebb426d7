Design review
=============

The plan of the front end went through a design review before design work, by reviewers who had only the
requirements and the plan. A second set of cases, found by reading the plan and the specification, came later
and is entered below the first. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. The figures in the failing cases of the first review are the reviewers' own
figures, quoted from their findings. Where the part is not built yet, the row names the step that brings it, and
the case stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the op-amp's + input on B, a rise in I_b lowers V+ - V- (R_b = 265 kOhm, r_e = 162 kOhm at 160 nA),
       so the loop latches at zero or full current.
     - high
     - The + input goes to A, the R_b branch, and the - input to B. The opamp_fc ports INP and INN follow that
       naming.
     - ``test_swapped_inputs_end_at_rail_or_zero`` (INP and INN swapped in a copy of the front end drive I_b to a
       rail or to zero), and the ``loop_pm`` row, whose measurement refuses a loop gain that does not start as
       a negative feedback. The loop bench runs both chopper states once the chopper exists
       (``kamsizer:cell:chopper`` in pending).
   * - 2
     - Folding nodes at 0.1 V put the NMOS sinks in weak-inversion triode, with g_ds/I_D of 0.83 /V at 27 C
       and 2.1 /V at 180 C, which costs 15 to 23 dB.
     - high
     - The cascode gate VCN comes from a stack of three narrow 10 um NMOS devices, which places the folding
       nodes at 0.25 to 0.30 V at tt, 27 C and 3.3 V and higher when hot. The sizer refuses a candidate outside
       that window and reads every table entry at the solved V_DS.
     - ``test_fold_node_within_window_at_tt_27c_3v3``, ``test_fold_node_above_six_thermal_voltages_at_180c``,
       ``test_fold_node_window_edges``, and the ``opamp_gain`` row at 180 C in ``signoff run``.
   * - 3
     - A diode-connected npn13G2 leaks 6.65 nA to the substrate at 180 C, 2.7 % of the 1x branch, and moves
       dVBE by 1.4 %.
     - high
     - Four off npn13G2 balance devices for each half of every 5x device, and a leakage table in the ptat report.
     - The balance devices in ``design/frontend.sch``, the leakage table of the report "PTAT front end
       frontend", and ``tests/test_bias.py``, which holds the predicted V_BE shift against ngspice.
   * - 4
     - Halving the cascode L of a long-L weak-inversion folded cascode costs only 2 to 6 dB, so the fault may not
       fail a design with margin.
     - high
     - The patch changes the generated schematic after the sizer's gain check, with a second entry for
       ``spec:gain_prediction``. An uncaught fault stays listed with both gains, and the design is not weakened.
     - Opamp step (``kamsizer:fault:cascode_l_halved`` in pending).
   * - 5
     - With the start-up device removed the loop stays at zero, the final value is zero and ``zero_t99_us`` passes.
     - high
     - The final value is the mean over whole chopper periods, and a mean below 90 nA gives the whole simulated time.
       The zero state is forced with ``.ic`` on VG, the cascode bias and every other net of the loop, but not on VN
       or the start-up gate X, which find their own zero-current levels.
     - ``tests/test_settling.py`` (a waveform stuck at zero gives the whole simulated time, with the 90 nA floor
       just either side) and the ``startup_removed`` fault, which removes the pull-down on VG and fails
       ``spec:startup_zero`` in ``signoff run``.
   * - 6
     - Tables only at -40, 27 and 180 C miss the 125 C points of the gain row, and sign-off passes only the
       corner's name, while ss_wcs and ss_bcs differ by 22 % in rppd sheet resistance.
     - medium
     - ``make tables`` reads every temperature of the ``at`` lists from the limits file. ``kamsizer predict``
       reads res, cap and hbt from the limits file's corner table and stops with exit code 2 where no table
       exists, with no interpolation across temperature.
     - ``test_temps_from_limits_are_at_list_temperatures``, ``test_bias_current_differs_between_ss_wcs_and_ss_bcs``,
       ``test_predict_refuses_temperature_without_table``, ``test_predict_refuses_missing_table``.
   * - 7
     - At 1 uA per branch the op-amp draws 4 uA and the front end 6.4 to 7.8 uA, over the 6 uA row, and the
       input common mode was given as 0.38 to 0.72 V.
     - medium
     - The op-amp is biased from I_b in units of I_b/4. The tail and both folding branches draw 6 units, which the
       1 uA op-amp budget covers up to I_b = 667 nA. The IBIAS leg and the three bias legs draw 7 more units,
       0.47 uA at the largest planned I_b of 268 nA, from the front end's bias budget. The folding branches carry
       a quarter of the tail rather than half, because the NMOS cascode's impact ionisation grows with the folding
       current (report "Folded-cascode op-amp opamp_fc", section "Current budget"). The bench and the sizer take
       the input level from 0.77 V at -40 C to 0.45 V at 180 C.
     - ``test_supply_current_within_1ua_at_largest_bias``, ``test_input_level_at_temperature_ends``,
       ``test_budget_check_uses_largest_bias``. The ``supply_current`` row comes with the ptat step.
   * - 8
     - A deck cannot cut VG in the flat extracted netlist, so no series probe measures the loop phase margin.
     - medium
     - ``loop`` becomes a command bench that moves every gate on VG to a new node and places a Tian probe.
     - ``kamsizer loop`` and the project row ``loop_pm`` at every point of ``ib_range``. ``tests/test_loop.py``
       covers the netlist edit on schematic and extracted-like netlists with its refusals, Tian's formula against
       a probe solved in closed form, and a hand model of the loop (op-amp output resistance, mirror gm, R_b, node
       capacitances and the op-amp's bias path through IBIAS) within 10 % in unity-gain frequency and 5 degrees
       in margin at tt, 27 C and 3.3 V.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The plan fixes load and chopper state for ``opamp_dc`` but not the output level, input level or bias.
       With OUT one mirror V_SG of 0.4 V below VDD at ff, 180 C and 3.0 V, the two series PMOS devices of the
       output branch are starved. The case held: ``make study-output-level`` gives 75.1 dB with OUT at
       VDD - 0.4 V and 95.2 dB with OUT at VDD - 1.5 V (design of commit 89a3364).
     - high
     - ``opamp_dc`` and ``opamp_level`` bias IBIAS with the planned PTAT I_b of the corner, set the input level
       with an npn13G2 at 5 I_b, and servo OUT to VG, the gate of a replica of the planned mirror unit
       (sg13_hv_pmos, W = 0.3 um, L = 10 um) at I_b. The gain prediction solves the same levels from the tables.
       The mirror unit is sized for a V_SG of about 1 V or more (1.051 V lowest in ``signoff run
       signoff/frontend.toml`` inside ``.ci/run`` at commit 8ca3a7d), so the PMOS load and cascode keep their
       headroom at every corner.
     - Project rows ``opamp_output_level`` (OUT within 1 mV of VG) and ``opamp_load_headroom``
       (VDD - VG at least 0.47 V, twice 6 kT/q at 180 C) in ``signoff/frontend.toml``, at every corner,
       temperature and supply of ``opamp_gain``.

Table review
------------

A review of the gm/ID tables found the cases below. The figures in the first row come from
``make study-gate-capacitance`` at commit 394eaef, an operating point and an AC run of one sg13_hv_nmos at tt
and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - fT was computed from the model's ``cgg``, which leaves out the gate overlaps. At L = 1 um, W = 1.5 um,
       V_GS = 0.7 V, V_DS = 1.0 V and V_SB = 0 the model's cgg is 3.41 fF, the overlaps ``cgsol`` and ``cgdol``
       bring it to 4.58 fF, and the AC gate current gives 4.86 fF, so fT read about 1.4 times high. The last
       0.27 fF is gate-to-bulk overlap and fringe capacitance that the model reports in no output variable. It
       stays at 0.2734 fF at V_GS = 0.9 V and at V_DS = 0.5 V.
     - medium
     - The tables hold ``cgate``, the whole gate capacitance, and fT = gm/(2 pi cgate). ``cgate`` is the sum
       of cgg, cgsol and cgdol at each point and a remainder ``cgbo`` for each width, length and V_SB, taken
       from one AC run of every device on its own gate source at V_GS = 0.9 V and V_DS = 1.0 V. The sizer does
       not read fT or the gate capacitance yet, so the op-amp's design is unchanged.
     - ``test_transit_frequency_matches_ac_gate_current`` (fT within 10 % and cgate within 2 % of an AC run
       of one device, for both devices), ``test_sweep_adds_gate_capacitance_that_the_model_does_not_report``.
   * - 2
     - ngspice prints "The temperature limiting function received NaN" in 74 of the 112 run logs of a whole
       ``signoff run`` (commit ea14131). The notice comes from the limiter of a self-heating thermal node, and
       in the op-amp benches the only such node is in the VBIC model of ``XQBE``, the npn13G2 that sets the
       input level. It is printed while ngspice searches for the operating point (or, in ``opamp_level`` at
       -40 C, the second DC point), in the first Newton iterate at 125 and 180 C and during gmin stepping in
       the cold runs, never in a converged solution. The hot runs start from VBIC's critical junction voltage,
       and a copy of the npn13G2 with ``off`` on its VBIC instance converges there without the notice. Which
       expression first turns NaN was not found.
     - low
     - None needed, because no figure comes from such a point. ``XQBE`` heats itself by 4.7 to 7.2 mK, which
       matches rth = 11.35 kK/W at Nx = 1 times V_BE x 5 I_b, and moves V_BE by about 10 uV of common mode.
       Scratch runs of both benches at all 56 points, on the schematic and the extracted netlist of commit
       ea14131, with ``selft=1`` as in the benches and ``selft=0`` on ``XQBE``, differ by at most 1.6e-6 dB in
       ``gain_db``, 9.3e-8 mV in ``out_offset_mv`` and 1.1e-10 V in ``load_headroom_v``. With ``selft=0`` no
       run prints the notice. Those scratch decks are not committed.
     - ``make study-thermal-notice`` repeats the level bench at tt, 125 C and 3.0 V with both values of
       ``selft`` (at commit 0462691: V_BE 0.524206 V against 0.524215 V, a rise of 6.31 mK, and the same
       offset and headroom to six digits). A table sweep holds MOS devices alone, so ``kamsizer tables``
       fails a sweep whose log holds the notice (``test_sweep_refuses_thermal_nan_notice``).

Review of the ptat step
-----------------------

Before the ptat step, one more review read the requirements, the plan, the built op-amp and the two work items
of the step, and backed each case with ngspice runs of a test loop. The figures in the failing cases are that
review's own. The rows after the third are cases found while the step was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At -40 C, 0.33 mV at the op-amp's input moves I_b by 1 %, and switch charge at each chopper edge is a
       spike of 15 to 30 % in I_b, so a t99 read point by point never settles on a sound chopped loop.
     - high
     - t99 is taken on the trailing mean of I_b over one chopper period, defined where a whole period of data
       exists.
     - ``tests/test_settling.py``: a chopped waveform with 3 % ripple and a spike at each edge settles within
       50 us, a waveform that leaves the 1 % band and comes back is timed from its return, and the bench deck at
       tt, 27 C and 3.3 V agrees with a second reading on a uniform 5 ns grid.
   * - 2
     - With nothing at VG the loop, broken at VG, had 36.3 degrees of phase margin at ss_wcs, -40 C and 3.0 V.
     - medium
     - ``kamsizer ptat`` sizes a PMOS capacitor between VG and VDD with a loop check on the schematic at every
       point of ``ib_range`` and keeps the smallest that leaves 10 degrees above the 45 of ``loop_pm``. On this
       design the check gives 48.2 degrees at -40 C without it. One finger of W = 1.5 um and L = 10 um gives
       62.79 degrees at least (ff_wcs, -40 C, 3.6 V, unity gain at 213.1 kHz), as printed by ``make design``
       at commit f16d21a and listed in the report "PTAT front end frontend", section "Compensation".
     - The ``loop_pm`` row in ``signoff run`` (the same figure, 62.79 degrees at ff_wcs, -40 C and 3.6 V, in
       ``.ci/run`` on a clean clone at caa1bb8), and
       ``tests/test_loop.py``'s tests of ``phase_margin``. The sizer's check and the bench share one
       measurement.
   * - 3
     - Each Nx = 1 half leaks about 6.65 nA at 180 C, so Q_L leaks 13.3 nA, 5.4 % of I_b, and both V_BE values
       fall by about 2.4 mV.
     - medium
     - The model counts leakage per half, and the I_b and V_BE predictions include it.
     - ``tests/test_bias.py``: the predicted shift at 180 C against an ngspice run of the halves with and without
       their substrate leak (-2.320 mV predicted, -2.320 mV simulated for VBE1).
   * - 4
     - The plan gives the op-amp's input range as 0.45 to 0.77 V. The model of the bias pair, checked against
       ngspice within 10 uV, puts node B at 0.401 V (180 C, sf_wcs) to 0.741 V (-40 C, fs_bcs).
     - low
     - The op-amp's sizer and benches take the input level from the front end's model instead of a line.
     - ``tests/test_bias.py`` and the op-amp's prediction tests.
   * - 5
     - ngspice's operating-point search does not find the loop at the cold, low-supply corners. It fails at
       the joints of the rppd strings, where r3_cmc is singular with no voltage across a segment, and then at the
       npn13G2 thermal node's NaN. At ss_bcs, -40 C and 3.0 V its fallback ended on a false solution with
       34 nA at IBOUT and the supply absorbing current.
     - high
     - Every front-end bench starts from a 10 us supply ramp with ``uic`` and reads its figures long after the
       start-up, with a 1e15 Ohm shunt at every node and time steps of at most 50 ns, which the thermal node
       needs at the end of the ramp. The loop check seeds its operating point with the settled voltages and
       fails when the two differ by more than 1 % in I_b.
     - The ``ib``, ``psr``, ``startup`` and ``loop`` benches at every point of their rows in ``signoff run``, and
       the loop check of ``kamsizer ptat``.
   * - 6
     - A cascode bias derived from I_b has a zero state of its own. With VG released and VC left at VDD, the
       cascodes stay off and no current flows.
     - high
     - The start-up path pulls VC down with a second stack beside the one on VG, and the zero-state bench forces
       VC together with VG.
     - The ``startup_zero`` row at every point in ``signoff run``.
   * - 7
     - The zero-current state is not a state of zero volts. With VG at VDD, MPUN's off-current lifts VN to 0.1 to
       0.35 V, the detector MNX of four fingers then sinks more than the chain of five diode-connected PMOS
       devices supplies, and the start-up gate X stays at 0 to 0.59 V. The loop held at zero, 170 us in the
       bench, at all 14 points at -40 C and 11 at 27 C (``signoff sim signoff/frontend.toml startup
       --schematic`` at all 56 points, the design of commit b919113 with the new bench), and at tt, 27 C and
       3.3 V a 1 ms run from that state crawled at about 3 nA for 430 us with the op-amp starved of bias. A bench
       that forces VN to 0 V switches the detector off and hides this.
     - high
     - A chain of two devices, which conducts 131 to 491 nA at every point (report "PTAT front end frontend",
       section "Start-up and cascode bias", from ``make design`` at commit f16d21a), against a detector of 16
       fingers that mirrors 8 I_b, so that the start-up lets go at 16 to 61 nA of I_b. Each pull-down is a stack
       of three devices, which limits the kick. The chain's current is part of I_DD (at most 5.203 uA against
       6 uA), and the zero-state bench leaves VN and X to the operating point.
     - The ``startup_zero`` row at every point in ``signoff run`` (at most 23.19 us at sf_wcs, -40 C, 3.6 V,
       and I_DD at most 5.203 uA, both in ``.ci/run`` on a clean clone at caa1bb8),
       ``test_bench_starts_from_zero_state`` and ``test_predicted_supply_current_matches_bench``.
   * - 8
     - The start-up kick drives I_b to about four times its final value for 1 to 2 us, and with trapezoidal
       integration ngspice stops with "timestep too small" in an npn13G2 thermal node at some cold points
       (``ib`` and ``psr`` at 2 of 56 points each, ``startup`` at 1 to 11 of 56 with other settings, in
       ``signoff sim`` runs of a scratch copy of the tree with the new start-up path, before commit f16d21a).
     - medium
     - Every front-end transient, and the loop bench's settling run, uses gear integration with reltol = 1e-4.
     - Every front-end bench at every point of its rows in ``signoff run``.
   * - 9
     - A DC temperature sweep walked up from -40 C lands on false solutions of the loop, with I_b near zero or
       jumping by 20 % at fs_bcs and 3.0 V and 0.05 % high at ss_bcs and 3.0 V (scratch sweeps of the design of
       commit b919113 at all seven corners and both supplies, not committed).
     - medium
     - The ``lin`` deck walks down from 180 C, checks at every point that the op-amp's inputs agree, that the
       core repeats the bias pair's dVBE and that the supply delivers current, and compares I_b with settled
       transients at four anchors. It writes no data where a check fails.
     - ``test_lin_bench_refuses_false_state`` with a slow loop (1 nF at VG). With the op-amp's inputs swapped,
       the sweep lands on the balanced solution and the deck stops in ngspice's timestep control rather than at
       its anchor check, a listed miss (``kamsizer:bench:lin_swapped_inputs`` in pending).
   * - 10
     - An independent run found the loop held at 12 to 16 nA after a 1 ms supply ramp to 3.0 V at 180 C, with X
       at 0.21 to 0.27 V, at five corners. We reproduced it on the design of commit a6aea54. A transient of the
       netlisted schematic (scratch deck, gear, reltol 1e-4, 0.1 us largest step) held 15.22 nA at tt with X at
       0.234 V, and the ``slowramp`` bench held 11.90 to 16.22 nA at tt, ss_wcs, ss_bcs, sf_wcs and fs_bcs and
       settled late at ff_wcs and ff_bcs (109.4 and 118.9 us). The model gives the cause. Each half leaks
       6.652 nA at 180 C, so the 1x bias node leaks 13.30 nA, and below the watershed, 11.26 to 11.91 nA in
       closed form (``bias.watershed``) against 11.36 to 11.97 nA from ngspice's bias pair, A - B turns
       positive and drives the loop towards zero. The chain's current spreads 3.8:1 over corners and supply, so
       the 8:1 detector let go at 15.4 nA at ss, 180 C, 3.0 V. The ``equilibria`` bench on that design gave a
       restoring margin of -0.09329 nA at tt, 180 C, 3.0 V, with a stable state at 15.22 nA, an unstable one at
       17.6 nA and the final one at 241.6 nA, and negative margins at five corners at 180 C and 3.0 V, least
       -0.1044 nA at ss_bcs.
     - high
     - A release reference with no supply term of its own and a leakage replica (report "PTAT front end
       frontend", section "Start-up and cascode bias"). MNR1's V_GS across 4.705 MOhm of rhigh sets I_0, which
       is fed back into MNR1 so that the supply enters only through a small kick inside a logarithm. Two off
       npn13G2 halves leak as Q_Lb does, and their leak is mirrored three times into X. A detector of one I_b on
       VN lets go at I_rel = I_0/5 + 6 I_leak, 18.1 to 36.0 nA at -40 C against at most 56.75 nA and 56.7 to
       80.4 nA at 180 C against at least 39.91 nA, moving by at most 2.4 % from 3.0 to 3.6 V (``kamsizer
       ptat``, the report's release table at commit a284578). The review of this circuit is recorded below, with the two
       changes it brought.
     - The ``restoring_margin`` row at every point of ``ib_range`` (at least 0.5977 nA, at ss_wcs, -40 C,
       3.6 V) and the ``slow_t99`` row at every corner (0 us at all seven) in ``signoff run`` on the tree of
       commit a284578, the ``startup_window`` fault, which puts back the 8:1 detector and must fail
       ``spec:restoring_margin``, ``kamsizer ptat``'s release check at every point, and the tests
       ``test_release_matches_hand_calculation``, ``test_startup_bounds_refused``,
       ``test_watershed_matches_ngspice_bias_pair``, ``test_old_startup_has_held_state`` and
       ``test_release_holds_with_leak_tripled``.
   * - 11
     - Carrier ripple on VDD within 3.0 to 3.6 V is rectified by the loop and pulls I_b below the ``ib_range``
       floor (independent run).
     - medium
     - The front end report's Ports table asks for a filtered DC VDD.
     - ``kamsizer:bench:ripple`` in pending.

Review of the start-up release
------------------------------

Before the release reference was committed, one more review read only the requirements, the plan and a
description of the change with its netlist, and worked the cases below with its own ngspice decks of the whole
front end on the kit's models (10 us and 1 ms ramps, forced zero, supply dips, the loop broken at VG, 20 to 30
MOS mismatch seeds, leakage scaled). The figures in the failing cases are the review's own, on the circuit it
was given, whose kick chain had L = 160 um and whose leak mirror had four fingers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Start-up slowed by about 10 us. The trailing-mean t99 after the 10 us ramp was 37.6 us at ff_wcs, 125 C,
       3.0 V and 36.6 us at ss_wcs, -40 C, 3.0 V, against 22.6 and 27.25 us with the old start-up. The kick was
       still only 5.5 nA 6 us after the ramp at ss_wcs, -40 C, and the op-amp moved VG slowly from the early
       release.
     - medium
     - The kick chain MPD1 and MPD2 is shortened to L = 40 um while its copy MPDC keeps L = 160 um, so the chain
       settles NX1 four times faster and MPDC still passes a quarter of its current. Our startup bench gave
       26.81 and 30.69 us at the two points with this change, against 37.72 and 34.79 us without it (scratch
       runs of the committed bench on a netlist with the change, before it was committed).
     - The ``startup_ramp`` row at every point in ``signoff run``.
   * - 2
     - The reference overshoots during start-up. At ss_wcs, -40 C, 3.0 V, the current in MPR0 peaked at 289 nA
       against a final 107 nA and took 40.6 us to come within 5 %. Under MOS mismatch the pull-up into X then
       reached 0.74 to 1.04 of I_b (20 seeds, X up to 0.093 V), and the start-up did not fire again in any run.
     - medium
     - None yet. In our startup bench at that point V(R2), which sets I_0, peaked at 1.13 times its final value
       at 19.3 us and was within 5 % by 19.6 us, and X stayed below 0.0166 V after 60 us, both before and after
       the change of row 1. We did not rerun the review's mismatch seeds. The case stays open as
       ``kamsizer:next:release_overshoot`` in pending.
     - Not covered by a row. The ``startup_ramp`` and ``ib_range`` rows would show a start-up that fires again
       at a corner.
   * - 3
     - With the leakage at 3.7 times the model's, the replica's share of the release, 8 I_leak, passes the final
       I_b at 180 C. At four times, ss_wcs, 180 C, 3.0 V held X at 0.61 V, I_b rose by 8.2 % and 10.1 nA leaked
       into VG.
     - medium
     - MPL1 has three fingers, so the replica's share is 6 I_leak, three times the 1x node's leak, and I_0/5
       keeps the release above the bound at every point (56.68 nA at ff_wcs, 180 C, 3.0 V against 39.91 nA).
       The review's own run of this fix gave 140.8 nA, 0.64 of the final I_b, at three times the leak, and I_b
       within 0.08 % at four times.
     - The release check of ``kamsizer ptat`` at every point, and ``test_release_holds_with_leak_tripled``,
       which triples the leak of both bias nodes without the replica and keeps the restoring margin positive.

The review found sound: the reference's headroom at 3.0 V and -40 C (MNR2's V_DS at least 1.262 V), the release
against both bounds at every point and under 20 mismatch seeds, X at 0.013 to 0.066 V in normal operation with
at most 13.5 pA into VG or VC at 180 C, the supply current (5.323 uA worst), one crossing of the broken loop's
drive above 1 nA at all 56 points, the forced zero state, 1 ms and 10 ms ramps, and supply dips to 0.6 to 2.6 V
and back. It did not check the chopper, extraction, a Tian probe with the new start-up, placement or gradients of
the replica, resistor and npn13G2 mismatch, or ramps faster than 10 us.

Review of the linearity remedy
------------------------------

Attempt 2 of the linearity study puts one rhigh segment of w = 0.5 um and l = 1.495 um (5.161 kOhm) in series
with each core device, so that dVBE gains 4 r_s I_b with a ratio r_s/R_b that falls with temperature. Before it
was built, one more review read only the requirements, the plan and a description of the change, and worked the
cases below with its own ngspice decks of the core and the bias pair (ideal op-amp and mirror, no R_beta). Its
deck gave 2.263 % without r_s and 0.096 % with it at tt, as the study did. The figures are the review's own.
Attempt 2 is not built, and ``dvbe_linearity`` stays open with both figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Random mismatch of the two r_s. The kit's process specification gives 4.8 %·um for rhigh pairs, which is
       5.55 % for a pair of this size, and the kit's mismatch library gives 8.6 %. dVBE moves by 0.803 uV per
       Ohm of the 5x resistor, so one sigma is 166 uV (specification) or 282 uV (library), 0.36 % or 0.62 % of
       dVBE. The term is nearly flat over temperature, so 20 % (42 %) of samples miss 0.2 %.
     - high
     - Larger r_s, at least about 14 um² each, built from unit segments in one common-centroid array with
       dummies, and a fixed-seed mismatch run of ``lin``.
     - Attempt 3 sizes each r_s as four rhigh fingers of 2 x 29.07 um for a one-sigma shift of at most 0.05 %
       (``kamsizer ptat``, the front end report's section "Series resistance r_s", 0.03569 % predicted at
       -40 C), with the finger count's limits in ``tests/test_series.py``. The linearity report's set "series"
       (40 fixed seeds) reads 0.0347 % at -40 C.
   * - 2
     - The calibration residual of the calfit stretch row at tt rises from 0.524 to 0.655 C with a least-squares
       fit and from 0.343 to 0.477 C with a minimax fit, and by 0.11 to 0.15 C at the other corners. A straight
       dVBE no longer cancels part of V_BE's curvature in VREF.
     - medium
     - None within this remedy. The trade of the binding row against the stretch row is recorded with both
       figures.
     - The linearity report's section "Calibration" gives the least-squares fit on the lin bench sweeps,
       0.522 C without r_s and 0.6512 C with it at tt. The minimax fit is not run. The calfit row itself
       comes with the calfit step (``kamsizer:tool:calfit`` in pending).
   * - 3
     - The figure holds only while r_s/R_b stays within -9.7 % to +5 % of nominal. The kit draws the two sheets
       independently, and at one sigma of each (rhigh +8.33 %, rppd -3.3 %) the figure is 0.342 %. With the
       rhigh and rppd extremes crossed it is 0.874 % and 0.578 %, a pairing that the corner table never makes.
     - medium
     - A wider r_s against the width offset, a crossing of the two sheet extremes in ``make crossings`` and a
       statistical figure beside the typical one.
     - The linearity report's section "The sheets crossed" runs both pairings at tt, 0.6162 % and 0.8799 % for
       attempt 3. Wider fingers cannot change it, because rho follows the ratio of the two sheets, and the row
       is judged at tt. ``make crossings`` does not run it, and no statistical figure of the two sheets is
       given.
   * - 4
     - The kit's resistor mismatch library centres rhigh one sigma high (5425 Ohm mean against 5161 Ohm at
       res_typ), so a mismatch run reads 0.206 % with no mismatch at all.
     - low
     - Compare each mismatch run's mean with res_typ before reading a spread from it.
     - The study divides each sheet by the library's centre for the r_s finger and the R_b segment
       (``series.library_centre``, against 400 fingers in ngspice in ``tests/test_series.py``), and refuses a
       set whose mean leaves its own spread (``tests/test_study.py``).
   * - 5
     - The plan's layout has no rhigh primitive, and one segment per device cannot be common-centroid with the
       split device halves, has no dummies and is outside the layout check.
     - medium
     - An rhigh primitive with dummies and r_s units inside the array's symmetry, with the layout check extended
       to them.
     - Not yet. The schematic names the fingers RSL1 to RSL4 and RSR1 to RSR4 for the layout step
       (``kamsizer:cell:frontend_layout`` in pending), whose primitives and layout check are still to come.
   * - 6
     - Flicker noise of r_s raises the dVBE noise from 0.1 to 10 Hz at 27 C from 184 to 407 nV rms, about 1.6 mK.
     - low
     - None needed. The larger r_s of finding 1 lowers it.
     - The review of attempt 3 below, with its own decks, finds the rhigh flicker noise only below about
       0.1 Hz. No bench of ours runs noise.

The review found no fault in headroom (VBE2 rises by 3.2 to 4.9 mV), the loop and start-up (r_s is outside the
loop), leakage (each r_s carries its whole node's current, so the 1:5 balance holds) or the r3_cmc model's range
at 180 C. It did not check the real op-amp, mirror and R_beta, the MOS corners, extracted netlists, gradients or
BJT mismatch.

Review of linearity attempt 3
-----------------------------

Attempt 3 builds r_s into the front end as four rhigh fingers of 2 x 29.07 um in parallel at each core device,
sized so that the mismatch of the pair moves dVBE by at most 0.05 % at one sigma. While the design was being
built, one more review read only the requirements, the plan with its own review and a description of
the change, and worked the cases below with its own ngspice decks of the kit's npn13G2, R_b, R_beta, balance
devices and r_s fingers, with an ideal op-amp (A = B + V_os) and ideal 1:5 sources. Its deck gave 2.264 %
without r_s and 0.093 % with it at tt. The figures are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The op-amp's offset now enters the binding row. At tt the row holds only for V_os between about -2.1 and
       +0.92 mV, with 0.210 % at +1 mV and 0.340 % at +2 mV, about 0.12 % per mV. Without r_s the figure did
       not move.
     - medium
     - The chopper first, with ``lin`` averaging both held clock states, and the systematic offset at tt
       printed meanwhile.
     - The lin bench at tt on the committed design holds A and B within 26 uV over its whole sweep (its
       working-state line, ``kamsizer study linearity``, run folder ``attempt3_tt``). The linearity report's
       set "opamp" gives the offset's spread through r_s, 0.6521 % at -40 C at one sigma. The chopper comes
       with the opamp step (``kamsizer:cell:chopper`` in pending).
   * - 2
     - The sheet and corner sensitivity is that of attempt 2. The kit's sheets crossed give 0.616 % and
       0.880 %, and the corners of the table 0.301 % to 0.376 %.
     - medium
     - List the corner and crossed figures, and claim no robustness. A cure needs a trim of r_s or one material
       for rho.
     - The linearity report's sections "Other corners" and "The sheets crossed" (0.2982 % to 0.3759 %, and
       0.6162 % and 0.8799 %), and ``kamsizer:next:linearity_sheets`` in pending.
   * - 3
     - The calfit residual rises, from 0.523 to 0.653 C with a least-squares fit and from 0.250 to 0.318 C with
       a minimax fit at tt, so the 0.3 C stretch row goes from met to missed under a minimax fit.
     - low
     - Record the trade, and choose r_s with both rows in view.
     - The linearity report's section "Calibration" gives the least-squares fit, 0.522 and 0.6512 C. The
       minimax figures are the review's. The stretch row comes with the calfit step
       (``kamsizer:stretch:calfit_residual`` in pending).
   * - 4
     - The worst point sits at 180 C and rests on the rhigh TCs, which the process specification gives from
       -40 to 125 C only and no kit corner moves. tc1 10 % low or high gives 0.235 % or 0.302 %, tc2 at zero
       or doubled 0.137 % or 0.321 %.
     - low
     - State it in the report and the datasheet, with the sensitivity.
     - ``kamsizer:next:linearity_rhigh_tc`` in pending, for the datasheet of the hand-over step.
   * - 5
     - The port impedance rises, VBE2 from 32.6 to 38.6 kOhm at -40 C and from 35.9 to 39.5 kOhm at 180 C,
       VBE1 by 2 to 3.7 %.
     - low
     - Give both port impedances in the datasheet.
     - ``kamsizer:tool:handover`` in pending.

The review found the matching claim held: 0.670 % per finger by the r3_cmc formula and 0.676 % from 400 fingers
of the kit's library, with the library's mean 0.59 % high, and 0.038 % of dVBE at one sigma at -40 C from 400
samples with the mean removed. It found no fault in headroom (the ports rise by 3.1 to 4.3 mV), the leakage
balance at 180 C (the balance devices sit on DIODE2 behind r_s), the loop and start-up (r_s touches no node of
the loop) or noise (about 6 % more in band). It did not check the real op-amp and mirror, npn13G2 mismatch, the
start-up transient and loop on the real circuit, extraction or the layout. Sign-off then ran on the design with
r_s (``signoff run signoff/frontend.toml`` on the tree of commit e424f2e) and gave every other row the figure it
had before.

The figures of the linearity report in this table and in the one of the linearity remedy come from
``kamsizer study linearity`` on the tree of commit 59696b9 (``reports/linearity.md`` of e424f2e), the 26 uV
between A and B from its rerun on the tree of 0bcb54e, and those of the front end report from ``kamsizer ptat`` on
the tree of d321321.
