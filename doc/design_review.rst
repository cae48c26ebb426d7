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
       rail or to zero). The loop bench's check in both chopper states comes with part 2 of the ptat step.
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
     - Ptat step (``kamsizer:fault:startup_removed`` in pending).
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
     - Ptat step (``kamsizer:bench:loop`` in pending).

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
     - t99 is taken on the trailing mean of I_b over one chopper period.
     - Part 2 of the ptat step (``frontend:spec:startup_ramp`` and ``startup_zero`` in pending).
   * - 2
     - With nothing at VG the loop, broken at VG, had 36.3 degrees of phase margin at ss_wcs, -40 C and 3.0 V.
     - medium
     - ``kamsizer ptat`` sizes a PMOS capacitor between VG and VDD with a loop check on the schematic at every
       point of ``ib_range`` and keeps the smallest that leaves 10 degrees above the 45 of ``loop_pm``. On this
       design the check gives 48.1 degrees at -40 C without it. One finger of W = 1.5 um and L = 10 um gives
       62.65 degrees at least (ff_wcs, -40 C, 3.6 V, unity gain at 213.2 kHz), as printed by ``make design``
       and listed in the report "PTAT front end frontend", section "Compensation".
     - The loop check in ``kamsizer ptat`` and ``test_ptat.py``'s tests of ``phase_margin``. The ``loop`` bench
       comes with part 2 (``kamsizer:bench:loop`` in pending).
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
     - The ``ib`` and ``psr`` benches at every point of their rows in ``signoff run``, and the loop check of
       ``kamsizer ptat``.
