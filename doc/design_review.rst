Design review
=============

Before any design work, a review of the plan listed nine failing cases (Design review of the architecture). A review of the changed plan after the first build steps added R10 and R11, and a later one added R12 to R14. Of the findings of later reviews, R18 to R23 are in this table so far. R15 to R17 are given in the Design review of the architecture. Each finding has a fix in the plan, or a reason why there is none, and a test or run that must show the fix. The unit cell, the encoder with its closed-loop test, the behavioural loop, the sizing tool, the settle, noise and ripple testbenches and the array compiler with the layouts of the 8-, 16- and 32-element arrays are built today. Every other test below belongs to a later part of the work and stays open in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 18 10 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Part of the work
     - Open item
   * - R1
     - The integrator is reset in phase 1, so the output exists for only 94.7 ns. A slow switch freezes there and still reads within the window.
     - high
     - Phase 2 held (2 us in the review, 500 ns in the testbench, five times the row), timed from the 50 % point of ``phi2`` to the last exit from the 2 mV band. The hold length is printed when the band is never entered. Sizing budgets against 94.7 ns.
     - Settle testbench with phase 2 held for 500 ns (``benches/settle.sp``). ``tests/test_settle_bench.py`` runs it on stand-ins: a 25 ns time constant reads 173 ns held while its clocked output is 47 mV short at the sampling instant, and on the schematic at ``ss_hot`` the clocked output at that instant lies within 1 uV of the held one. These tests pass. signoff runs the deck on the extracted ``dac32`` at every corner, and the ``tenth_switch`` fault fails the row with the hold's last exit from the band (see R2).
     - Sizing and schematic testbenches, extracted array
     - None
   * - R2
     - A tenth of the minimum gate (0.03 um) cannot be drawn, and a drawable switch of one finger in ten still settles in about 19 ns.
     - high
     - None to the design, because weakening the switch to catch a fault is not acceptable. The patch cuts the width below the minimum, and since the unit-cell generator refuses such a width, it takes that refusal out in its copy too. If the PCell or the extraction cannot produce that device, the fault stays listed as a miss.
     - ``tenth_switch`` fault run (``tests/faults/tenth_switch.patch``). The PCell draws a 0.03 um channel between full contact pads, the patch moves the generator's source and drain lines onto the PMOS pads and the array pitch to the wider unit, and Magic extracts the switches as ``w=30n``. In the fault run of 2026-12-22 the settle deck read 491.85 ns at ``tt``, with the output still moving at the end of the hold (1.779 V at code 32), so the fault fails ``settling``.
     - Extracted array
     - None
   * - R3
     - Phase 1 read no noise because its integrator was in reset, and a fixed ideal feedback capacitor scaled the variance with the capacitor corner. The prediction error came out near 50 %.
     - high
     - Reset open and top plates on the summing node in both phases, feedback capacitor of ``cap_cmim``, gain measured in the same deck, ``onoise_total`` squared, a prediction for each corner.
     - Noise testbench with both phases (``benches/noise.sp``) and the ``noise_prediction`` row. ``tests/test_noise_bench.py`` runs it on stand-ins of resistors and capacitors: one phase of one side reads kT/C_tot (1.08e-9 V2 with 120 fF units at ``tt``) within 1 %, half the capacitance reads 3.03 dB more, and on the schematic at ``tt`` each phase reads 2 kT / C_tot within 2 %. These tests pass. On the schematic the prediction lies within 0.62 % of the testbench at every corner.
     - Sizing and schematic testbenches, extracted array
     - ``dac32:spec:noise``, ``dac32:spec:noise_prediction``
   * - R4
     - A first-order encoder is 51 to 65 dB below fixed order and passes the 30 dB in-band row. The first second-order rule is no better in band than first order.
     - high
     - Faults ``first_order_order`` on ``shaping_order`` and ``first_order_inband`` on the project row ``inband_margin``, the mean of ``below_first_order_db`` over CI's 40 samples at 3 dB or more (R17 of the review of the changed plan), because no per-sample row can catch the in-band fault. The loop testbench prints first-order figures, and the encoder study compares every rule with first order.
     - Loop testbench and both fault runs in ``signoff run``, encoder study (``doc/encoder_study.md``). Both faults are caught on the extracted array. Over the 500 samples of ``make mc500`` at commit ``1a50f4e`` first order reaches 67.1 dB below fixed order and the parity-keeping product rule falls to 52.8 dB, so no per-sample row lies between them (R11). The mean of ``below_first_order_db`` is 5.88 dB over the 500 samples and lies from 4.99 to 6.57 dB over every window of 40 consecutive seeds. On CI's 40 samples ``inband_margin`` reads 6.21 dB, and 0 dB with the first-order patch. ``tests/test_loop_bench.py`` holds the mean that signoff prints to the mean of the bench's 40 printed values.
     - Encoder and loop
     - None
   * - R5
     - The error was taken against the nominal LSB, so each sample's gain error put a tone near -82 dBFS in band and hid the shaping.
     - medium
     - The error is taken against the straight line through the sample's own 33 levels.
     - Test that scales every weight by 1 % and requires the same ``inband_gain_db``, in ``tests/test_loop.py``, which passes
     - Encoder and loop
     - None
   * - R6
     - An 8.2 um unit is 92 fF at ``bcs`` and gives -105.4 dBFS, short of the -106 dBFS allocation.
     - medium
     - Unit from the allocation, computed by the sizing tool: 8.86 um square, 107.43 fF at ``bcs`` and 125 C, 119.17 fF typical.
     - ``tests/test_sizing.py``, which holds the allocation of -106.02 dBFS to a hand calculation (107.36 fF needed), the unit to at least 107 fF at ``bcs`` and the 8.2 um unit to 92.1 fF and -105.4 dBFS. The tests pass.
     - Sizing and schematic testbenches
     - None
   * - R7
     - Normalising at codes 0 and 32 hides a swapped reference or a negative side left at the common mode, and LVS passes both.
     - medium
     - Absolute outputs predicted with the testbench's ``cap_cmim`` feedback capacitor, only a common offset removed, signed output at code 32 held within 1 % of the hand value.
     - Transfer testbench, test with the reference sense swapped
     - Extracted array
     - ``dac32:spec:transfer``, ``tamdac:transfer_bench``
   * - R8
     - An even input forces ``s`` to 0, so ``u2`` grows by ``u1`` every cycle and overflows a 16-bit register when odd codes are sparse.
     - medium
     - One saturation rule shared by the Python model and the Verilog, with register widths derived from it. ``u2`` saturates at plus or minus 63 (7 bits), and the rule keeps ``u1`` within plus or minus 1 (2 bits). Under the parity restriction an idle input still drives ``u2`` to its limit, and the product rule brings it back by steering the next odd input to the drifting child.
     - Idle, sparse-odd, saturation and idle-then-sine cases in ``tests/test_encoder.py`` and in the Icarus comparison of ``tests/test_encoder_rtl.py``, and the loop tests in ``tests/test_loop.py``, which pass
     - Encoder and loop
     - None
   * - R9
     - Mirroring the tree halves about one axis leaves a pair's centroid up to 3.5 pitches from the centre.
     - medium
     - The two halves of every switching block are placed point-symmetric about the centre.
     - Placement test in ``tests/test_placement.py``, and ``tests/test_array_layout.py``, which finds each element's unit in the GDS that ``tamdac compile`` writes by following its ``d[k]`` lane and holds every group's centroid and the centroids of the positive and negative top plates within half a pitch of the centre. Both pass: every centroid lies at the centre for the 8-, 16- and 32-element arrays, and a placement with one pair mirrored instead of turned puts six groups up to 3.5 pitches off.
     - Array compiler
     - None
   * - R10
     - The product rule of the first build took ``s = +2`` or ``-2`` on even inputs from 2 to 2^k - 2. On 65,536 codes of a -6 dBFS sine, ``tamdac encode`` split an even input unequally in 35,413 block-cycles, while number conservation held.
     - high
     - The parity restriction holds in every block of every product rule. The relaxed rules, the former product among them, stay only in the encoder study, which names them as breaking it, and ``tamdac encode`` and the loop bench refuse them.
     - ``tests/test_encoder_split.py`` checks every block's split from the 32 output lines of ``tamdac encode`` on 81,920 modulator codes and finds no unequal even split, and the planted step of two in ``tests/faults/even_step.patch`` fails the same check. ``tests/test_encoder.py`` requires ``s = 0`` on every even input of every offered generator. The tests pass.
     - Encoder and loop
     - None
   * - R11
     - Under the parity restriction the best known rules had a least slope of 30.1 to 30.4 dB/dec over 500 samples, on the edge of the 30 dB/dec row that alone catches ``first_order_order``.
     - high
     - The encoder study searched rules of other kinds and chose ``second``, in which a block at ``u1 = 0`` steers the odd share toward the child whose ``u2`` is drifting away, weighed against its own ``u2``.
     - ``make mc500`` at commit ``b842c03``: least slope 35.1 dB/dec over the 500 samples and 35.1 to 37.0 dB/dec over every block of 40 consecutive seeds, none under 33 dB/dec. The encoder study (``doc/encoder_study.md``) gives every candidate's figures.
     - Encoder and loop
     - None
   * - R12
     - The CI budget did not add up once the array is extracted, at 50 to 64 minutes against the 60-minute limit.
     - high
     - Layout faults that name one cell, both ripple levels in one transient, step limits chosen by one comparison outside CI, one corner of every extracted bench timed before its window is fixed, the tests under 5 minutes, and a budget of 50 minutes with both blocks.
     - The CI time of each change, measured with ``taskset -c 0,1`` on a clean clone, in its closing note and in the README. The ripple testbench runs both supply levels in one transient. ``.ci/run`` prints the time of ``make``, of the tests and of every signoff group. The tests run on both cores with pytest-xdist. In the clean-clone run at commit f24072f, the first with the arrays drawn and extracted, the whole script took 37 min 36 s: the tests 172 s, DRC, LVS and extraction of the five cells 33 s, the specification's benches 1829 s and the six faults 181 s. The noise bench took about 12 minutes a corner there in that run; on the slower machine of 2026-12-22 it passed signoff's 30 minutes at ``tt``, and it now takes one operating point and one sweep a phase instead of three. Since the lumped extraction (R20), every bench of ``dac32`` runs on the extracted array at every corner, and the README gives the CI times.
     - Extracted array
     - None
   * - R13
     - One feedback capacitor of the array's area has 5.7 times less perimeter than 32 units, so the transfer gain reads 0.9 to 1.1 % high.
     - medium
     - Every testbench builds its feedback capacitor from 32 unit-size ``cap_cmim`` in parallel.
     - The noise, ripple and settle testbenches do, and the noise testbench reads a gain of 0.999998 on the schematic at every corner. The transfer testbench with its test of code 32 within 1 % of the hand value is not built yet.
     - Extracted array, transfer testbench
     - ``tamdac:transfer_bench``
   * - R14
     - Two periods of a 1 kHz ripple on the whole extracted array would take 35 to 117 hours, so the ripple figure would have no second simulation.
     - medium
     - The transient runs on one extracted unit cell with a feedback capacitor of one unit and an estimate of its share of the bus load, and is compared with the quasi-static reading of the same cell.
     - ``make ripple-transient`` and its report (``doc/ripple_transient.md``), run at 10 kHz because 1 kHz would take about 17 hours on the extracted cell. The stand-in with a known path reads within 0.15 dB of its quasi-static figure. On the extracted cell the transient's floor of several uV lies above the 3.4 uV quasi-static figure, so there it bounds the error at about -110 dBFS without resolving it.
     - Sizing and schematic testbenches
     - None
   * - R19
     - Two mutants of the layout check survived its tests, because no test drew a ``dac_dummy`` on an active position or a guard ring around part of the array.
     - medium
     - Both cases become tests of the layout check.
     - ``tests/test_layout_check.py`` stacks a dummy on an active unit of ``dac16`` at row 2 column 1 and of ``dac32`` at row 3 column 6, and draws a closed ring short of the array on each of the four sides in turn. ``tests/test_array_layout.py`` stacks a dummy on row 2 column 1 of the compiled ``dac16``. The tests pass. Applied to a copy of the check at commit ``f75e167`` with these tests, each of the two mutants fails the new tests, and so does each of the four mutants that drops one comparison of the surround test.
     - Array compiler
     - None
   * - R18
     - On signoff's own extraction of ``dac32`` one factorization takes 1.44 s with the sparse solver, and KLU fails the operating point, so the settle deck would take about three hours a corner.
     - high
     - A deck or solver setting that finishes on signoff's netlist was tried first. Otherwise the fix is that of R20 to R23.
     - KLU failed the operating point of the lumped netlist too unless every node had a shunt resistance. With ``rshunt=1e9``, ``pivrel=0.1`` and the sparse solver's operating point as ``.nodeset`` it ran, but about twice as slowly as the sparse solver (dac32 feedback DAC, Extracted netlist of the benches).
     - Extracted array
     - None
   * - R20
     - With the coupling lumped a net, settle and ripple at three corners and a fault that reruns its own command would bring CI to about 77 minutes.
     - high
     - signoff takes the lumped netlist (R23), a fault reruns one row, and every window is shortened only where the change moves its figure by less than 1 % of its row.
     - The settle deck keeps its finest steps for 30 ns instead of 100 ns of each held phase 2, which moved ``settle_ns`` by at most 0.004 ns at every corner. The ripple deck runs codes 0 and 32 only, because code 16 read 2.6 to 9.2 dB below code 0 at every corner on the lumped netlist, so the figure did not move. A 10 ns step limit in the ripple deck moved its figure by 1.2 dB at ``tt`` and was not taken. Every bench of ``dac32`` was timed at ``tt`` on the lumped netlist before the windows were fixed, and the README gives the CI times.
     - Extracted array
     - None
   * - R21
     - A fault with its own command would check the unpatched extraction, so a missed ``tenth_switch`` could pass unseen.
     - high
     - ``tenth_switch`` is an ordinary fault on ``spec:settling``. Its build draws the patched layout and extracts and lumps it again, the lumped netlist records the GDS it came from, and an extraction older than its GDS is refused.
     - The fault's build ``make layouts lumped`` and its run (R2). ``tests/test_lumping.py`` refuses an extraction older than its layout.
     - Extracted array
     - None
   * - R22
     - A comparison on settling alone passes a derivation that moves the outputs at codes 32 and 0 by 10 to 13 mV or drops the ripple path.
     - high
     - The lumped netlist is compared once with signoff's own netlist run to the end at ``tt``: ``settle_ns`` within 0.97 ns, ``final_up_v`` and ``final_down_v`` within 1 mV and the ripple within 1 dB.
     - Runs of both netlists to the end at ``tt`` outside CI on 2026-12-22 (dac32 feedback DAC, Extracted netlist of the benches): ``settle_ns`` 14.0374 against 14.0338 ns, ``final_up_v`` and ``final_down_v`` within 0.5 uV, and the ripple -105.34 against -105.76 dBFS. At ``ff_cold`` on 2026-12-23, the settle deck with and without 10 ohm in series with the references and inputs read ``settle_ns`` within 0.002 ns on both netlists of one extraction. The lumped netlist is used.
     - Extracted array
     - None
   * - R23
     - An own check that runs the decks and holds the figures to the limits would repeat signoff's ``spec`` check.
     - medium
     - ``make`` builds the lumped netlist from ``signoff extract``, and signoff takes it as the extraction of ``dac32`` through ``extracted``.
     - signoff's runs of ``dac32`` name the netlist as extracted by the project, and signoff judges every row of ``dac32`` on it.
     - Extracted array
     - None

Second review
-------------

A second review of the plan found two more cases. Their fixes are rules in the block description (dac32 feedback DAC, sections Timing of the selection lines and Transfer prediction).

.. list-table::
   :header-rows: 1
   :widths: 5 30 22 29 14

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Open item
   * - S1
     - The encoder's latency and update edge were undefined. One registered cycle between encoder and array makes the modulator unstable.
     - Timing rule for ``d``, with code ``n`` fed back in phase 2 of period ``n`` and no register added.
     - ``tests/test_encoder_loop.py`` runs the Verilog encoder in the loop in Icarus, with unequal element weights, and its codes equal the Python loop's over 16,384 periods. A copy with one register before ``d`` (``tests/faults/registered_lines.patch``) departs at period 1 and runs to the end codes. The test passes.
     - None
   * - S2
     - A systematic mismatch of single elements from the layout passes every row, because the transfer prediction uses the extracted capacitances.
     - Each output is predicted from the mean of the 32 extracted element weights.
     - Transfer testbench (extracted array). Today an arithmetic check in ``tests/test_review_cases.py``.
     - ``tamdac:transfer_mean_weight``
