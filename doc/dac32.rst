dac32 feedback DAC
==================

``dac32`` is the 32-element differential feedback DAC of a second-order, 33-level switched-capacitor delta-sigma modulator. Every element contains one unit capacitor on the positive side and one on the negative side. The bottom plate of each unit is switched by transmission gates, and the top plates of each side are joined on one bus (``topp``, ``topn``) that goes to the summing node of the first integrator. The top-plate switches and the integrator belong to the modulator and are not part of this block.

In phase 1 every bottom plate is connected to its phase-1 terminal (``inp`` or ``inn``). In phase 2 the positive bottom plate of element ``k`` is connected to ``vrefp`` when ``d[k]`` is high and to ``vrefn`` when it is low, and the negative bottom plate always takes the opposite reference. When the array serves only as the feedback DAC, ``inp`` and ``inn`` are tied to the common mode (1.65 V). When it also samples the modulator input, they carry the input, and the block is otherwise the same.

With the integrator's feedback capacitance equal to the total DAC capacitance of one side, code 32 gives +2 V and code 0 gives -2 V differential output, so one LSB is 125 mV.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - ``d[0:31]``
     - input
     - Element selection lines from the encoder, 3.3 V CMOS, held for a clock period
   * - ``phi1``, ``phi2``
     - input
     - Non-overlapping clock phases, 3.3 V CMOS
   * - ``inp``, ``inn``
     - input
     - Phase-1 terminals of the positive and negative bottom plates
   * - ``vrefp``, ``vrefn``
     - input
     - References, 2.65 V and 0.65 V
   * - ``topp``, ``topn``
     - inout
     - Top-plate buses to the integrator's summing nodes
   * - ``vdrv``
     - supply
     - Driver supply, also the n-well bias of every PMOS
   * - ``vss``
     - ground
     - Substrate, guard ring and driver ground

The references are clean supplies from outside the block. The figures of this page are for references and inputs driven without source resistance, as in the testbenches, because a source resistance slows the settling (see Settling). Ripple on ``vdrv`` can reach the output only through the gate drive (overlap capacitance, charge injection and incomplete settling).

Unit cell
---------

The unit cell ``dac_unit`` holds both capacitors of one element. Each is a ``cap_cmim`` unit of 8.86 um by 8.86 um. Each bottom plate has three transmission gates, one to its phase-1 terminal and one to each reference, each of ``sg13_hv_nmos`` at 0.345 um by 0.45 um and ``sg13_hv_pmos`` at 0.345 um by 0.4 um (width by length). The sizing tool chose both sizes (see Sizing). The gates of the driver are drawn at the PDK's minimum size, 0.3 um wide.

A local driver on ``vdrv`` decodes ``phi1``, ``phi2`` and ``d`` into the six gate signals of the cell:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Signal
     - Logic
     - Gates it closes
   * - ``p1``, ``p1b``
     - ``phi1`` and its complement
     - ``botp`` to ``inp``, ``botn`` to ``inn``
   * - ``a``, ``ab``
     - ``phi2`` and ``d``, and its complement
     - ``botp`` to ``vrefp``, ``botn`` to ``vrefn``
   * - ``b``, ``bb``
     - ``phi2`` and not ``d``, and its complement
     - ``botp`` to ``vrefn``, ``botn`` to ``vrefp``

The schematic is ``cells/dac_unit.spice``, and ``tamdac/layout/unit.py`` generates the layout.

Unit-cell layout
----------------

The cell is 21.33 um wide and 18.945 um tall (404.1 um2). The two capacitors sit side by side in the upper part, the positive one on the left. Their bottom plates are Metal5 and their top plates are the PCell's TopMetal1 plates, where ``topp`` and ``topn`` are labelled. The plates are wider than 10 um, so Metal5 keeps 0.6 um of space (rule Mn.f of the layout rules) between the two plates and 0.3 um to each side edge.

The 30 transistors form one strip below the capacitors, an NMOS row above a substrate tap and a PMOS row under an n-well tap, in 15 columns at a 1.34 um pitch. Reading from the left, the columns hold the three gates of the positive bottom plate, the driver (two inverters for ``phi1``, the ``d`` inverter, the two NAND gates and their output inverters) and the three gates of the negative bottom plate. Gate signals, references and the bottom-plate nets run on eleven Metal2 rows between the NMOS and PMOS rows, and every device pin reaches its row on a vertical Metal1 line.

The global nets run as vertical Metal4 stripes over the full height of the cell, so cells of one orientation join by abutment in a column:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Stripe centre (um from the left edge)
     - Width (um)
   * - ``inp``
     - 1.0
     - 0.4
   * - ``vrefp``
     - 3.3
     - 0.5
   * - ``phi1``
     - 4.4
     - 0.3
   * - ``vss``
     - 5.6
     - 0.5
   * - ``vrefn``
     - 6.8
     - 0.5
   * - ``phi2``
     - 12.0
     - 0.3
   * - ``vdrv``
     - 13.2
     - 0.5
   * - ``inn``
     - 15.6
     - 0.4

Metal4 is kept free from x = 7.3 um to 11.7 um. The ``d`` input is a Metal3 stub from x = 7.9 um to 11.1 um that crosses this free band, so the array can bring the selection line of each row of a column down its own Metal4 lane and drop one via onto the stub.

The thick-oxide and n-well regions run to the left and right edges of the cell and merge with those of a neighbour in the same row. Every other layer keeps half its spacing rule from the cell edges, so the cell can be placed next to a copy of itself, either unrotated or rotated by 180 degrees. In a common-centroid array the rotated elements fill whole columns, so the Metal4 stripes of a column line up and the array joins the columns at its top and bottom edges. The thick oxide keeps 0.83 um from the bottom edge, so its band never meets the corner of a rotated neighbour (rule TGO.e).

``tamdac/layout/unit.py`` takes its sizes from the sizing tool's output (``build/sizing/dac32.json``: the unit side, the switch widths and lengths and the driver width) and reads its bounds from the kit's technology parameters (``techParams`` of ``sg13g2_tech.json`` in the kit's KLayout Python library). It refuses any size past one of them, naming the rule or the PCell and the parameter: a capacitor side below rule MIM.a (``Mim_a``, 1.14 um), a capacitor area below rule MIM.f (``Mim_f``, 1.3 um2) or above rule MIM.g (``Mim_g``, 5625 um2), a gate width outside the thick-oxide PCells' range (``nmosHV_minW`` and ``pmosHV_minW``, 0.3 um, to ``nmosHV_maxW`` and ``pmosHV_maxW``, 10 um), a gate length below rule Gat.a3 (``nmosHV_minL``, 0.45 um) or Gat.a4 (``pmosHV_minL``, 0.4 um) or above the PCells' 10 um (``nmosHV_maxL``, ``pmosHV_maxL``), and any size that is not a number. A missing or garbled sizing file or technology file is refused too, and the generator holds no values of its own. ``tests/test_unit_layout.py`` runs a case just past each bound, and one cell with every maximum just inside, which it draws. Only the sizing tool's sizes are run through DRC and LVS.

Array
-----

``tamdac compile --elements 8|16|32`` writes every view of an array from one placement, ``cells/dacN.placement``, and the sizing tool's output. It draws ``dac_unit``, ``dac_dummy`` and the array with the ``klayout`` Python module and the kit's PCells, and writes one GDS file for each cell to ``build/gds``, the array's SPICE netlist and a placement report to ``build/compile``. ``make gds`` runs it for the three arrays, and ``make netlist`` writes the committed placements and schematics (``cells/dacN.spice``) with the same netlister (``tamdac/placement.py``), so LVS compares two views of one description. ``tests/test_placement.py`` fails when a committed placement or schematic differs from what ``make netlist`` writes, so rerun it after you change the placement or the netlister. An element count other than 8, 16 or 32, a placement that names an element twice or leaves one out, and a missing or garbled sizing file are refused with exit status 2, and no file is written.

The placement is a grid of positions with an element, a role and an orientation for each. The units fill 2 by 4, 4 by 4 or 4 by 8 positions inside one ring of dummy positions. Element ``2j`` sits in the left half and element ``2j+1`` at the position turned by 180 degrees about the array's centre, so every group of elements that one switching block drives has its centroid exactly at the centre (design review R9). The right half of the columns is drawn turned by 180 degrees, so the positive and the negative capacitors of the array share that centre too. ``tests/test_array_layout.py`` finds each element's unit in the written GDS from the wiring alone, following the ``d[k]`` pin down its lane to the via on the unit's stub, and holds the centroid of every switching group and of the positive and negative top plates within half a pitch of the centre. All of them lie at the centre, and a placement with one pair mirrored instead of turned puts six groups up to 3.5 pitches off.

.. figure:: dac32_floorplan.png

   Floor plan of ``dac32``, drawn by ``make floorplan`` from ``build/gds/dac32.gds``.

Every position of the ring holds a ``dac_dummy``, a cell with the unit's outline, its two capacitors and the same Metal5 and TopMetal1 plates, whose top and bottom plates are tied to ``vss`` through TopVia1 and a Metal5 strap below the plates. A closed p+ substrate ring covered by Metal1 surrounds the whole array and is tied to the ``vss`` stripes of every column at its top and bottom sides.

The wiring of the array is drawn in its top cell:

- The Metal4 stripes of each column run across the lower dummy row to one Metal5 bus for each global net below the array, where the nets are labelled.
- Each ``d[k]`` runs on its own Metal4 lane, one for each row of a column, from a via on its unit's Metal3 stub down past the buses, where it is labelled.
- ``topp`` and ``topn`` join the top plates of the active units only, on one TopMetal2 strap over each column's plates of that side. The straps run up across the upper dummy row, the ``topp`` straps onto a TopMetal1 bus and the ``topn`` straps to a TopMetal2 bus above it, so the top-plate buses sit above the array, away from the buses of the switching nets below it.

In ``signoff run signoff/dac32.toml`` at commit ``6d0b8f3`` the five cells had no DRC violation, every cell matched its schematic in LVS (1,080 devices and 42 ports in ``dac32``, its 56 dummy capacitors included), and the extraction with wire resistance gave ``dac32`` 3,343 fF and 8,020 resistors of wiring. ``dac32`` measured 217.30 um by 134.37 um, 29,198.6 um2 against the 30,000 um2 of the row ``area``. The arrays ``dac8`` and ``dac16`` measured 12,733 um2 and 17,734 um2.

The layout check (``make layout-check``, ``python -m tamdac.layout.check``) reads each array's GDS and never its placement. It fails when the guard ring is missing, open, short of the array on any side or not covered by Metal1, when any edge position of the array, corners included, lacks its ``dac_dummy``, when a ``dac_dummy`` sits on an active position, or when a cell is off its grid position, and it fails on a file that it cannot read. ``tests/test_layout_check.py`` holds it to a ring with a gap, a gap of one database unit, a missing corner, a closed ring around only half of ``dac16`` (short on each of the four sides in turn), a missing corner or side dummy, a dummy stacked on an active unit and a dummy shifted by one database unit, and the clean arrays of all three sizes pass. ``tests/test_array_layout.py`` stacks a ``dac_dummy`` on the unit at row 2 column 1 of the compiled ``dac16`` and requires the check to name that position. The planted faults ``no_guard_ring`` and ``no_dummies`` (``tests/faults/``) take the ring or the dummies out of the compiler, and signoff holds the check to catching both.

Extracted netlist of the benches
--------------------------------

Every bench of ``dac32`` (settle, noise, ripple and loop) runs on one netlist with wire resistance and capacitance, ``build/lumped/dac32.spice``, which ``make`` writes and ``signoff/dac32.toml`` names as the ``extracted`` netlist of ``dac32``. It is signoff's own extraction of the GDS, ``build/extracted/dac32.spice`` from ``signoff extract signoff/dac32.toml dac32 -D lumped=``, with each net's coupling lumped on one node. ``python -m tamdac.lumping`` keeps every device and every resistor line as extracted, in its order. The capacitors between each pair of nets are summed into one capacitor between the two nodes that carry the nets' own names, which Magic keeps for every net, and a capacitor between two pieces of one net would stay where it is. Two extractions of the present GDS on 2026-12-22 held 1,080 devices, 8,018 and 8,022 resistors and 23,759 and 23,544 capacitors, each between two nets, because Magic cuts the wiring into pieces a little differently from run to run. Both lumped netlists have 6,466 capacitors, one for each pair of nets, with 3,343 fF in all. signoff checks that the file matches the schematic and holds at least half of Magic's capacitance before it simulates it.

The lumping is needed for time, not for accuracy. In signoff's extraction the coupling capacitors attach to the pieces of each net, and the sparse solver's LU factors fill in so much that one factorization took 1.44 s (design review R18). On this machine the whole settle deck took 5,542 s at ``tt`` on signoff's netlist and 490 s on the lumped one. Without a shunt resistance on every node, KLU cannot find the operating point of either netlist, because the bottom plates and the NAND middle nodes float while their switches are off. With ``rshunt=1e9``, ``pivrel=0.1`` and the sparse solver's operating point as ``.nodeset``, KLU ran the lumped netlist and read within 0.001 mV of the sparse solver with the same ``rshunt``, but it took about twice as long, so the decks stay on the sparse solver.

Both netlists ran the settle and ripple decks to the end at ``tt`` outside CI on 2026-12-22, one core a run, with the sparse solver (design review R22). signoff's own netlist was the ``cells.spice`` of the settle run of the clean-clone CI run at commit c7fe248, and the lumped netlist was made from that file by ``tamdac.lumping``. The settle deck had the 32-unit feedback capacitor of this page and its finest steps over 100 ns of each held phase 2, and the ripple deck still ran code 16 and had ``pivrel=1e-6``, which left every printed digit of the settle deck unchanged on signoff's netlist. The settle deck took 5,542 s on signoff's netlist and 490 s on the lumped one, and the ripple deck 6,833 s and 705 s:

.. list-table::
   :header-rows: 1

   * - Figure
     - signoff's netlist
     - Lumped netlist
     - Difference
     - Allowed
   * - ``settle_ns``
     - 14.0338
     - 14.0374
     - 0.0036 ns
     - 0.97 ns
   * - ``final_up_v``
     - 2.0099215
     - 2.0099213
     - 0.2 uV
     - 1 mV
   * - ``final_down_v``
     - -2.0130832
     - -2.0130838
     - 0.5 uV
     - 1 mV
   * - ``ripple_dbfs``
     - -105.76
     - -105.34
     - 0.42 dB
     - 1 dB

The derivation meets each of the four. Every figure here is worst at code 0, where signoff's netlist reads 10.30 uV and the lumped one 10.81 uV. The ripple figure depends on the extraction itself by more than on the lumping: the lumped netlist of a second extraction of the same GDS, which ``make`` wrote on the same day, read -107.24 dBFS (8.69 uV) in the same deck without ``pivrel``, while its settling figures lay within 0.001 ns and 0.1 uV of the first.

At ``ff_cold`` both netlists of the extraction that ``make`` wrote at commit 681ab58 ran the settle deck of that commit outside CI on 2026-12-23, one core a run, once as it stands and once with 10 ohm in series with ``vrefp``, ``vrefn``, ``inp`` and ``inn`` (section Settling). signoff's netlist read ``settle_ns`` 8.6610 ns and 8.8896 ns, and the lumped netlist 8.6598 ns and 8.8878 ns, with the final outputs equal in every printed digit. The runs on signoff's netlist took 2,798 s and 2,373 s.

The lumped netlist records the GDS that it came from and its SHA-256 in its second line, and ``tamdac.lumping`` refuses an extraction that is older than the GDS. ``make lumped`` extracts and lumps again whatever the timestamps say, which the ``tenth_switch`` fault uses after it has drawn its patched layout. ``tests/test_lumping.py`` holds the netlist that ``make`` wrote to the extraction it came from: the same device and resistor lines and, for every pair of nets, the same capacitance within 1e-8. It sums a hand-written extraction by hand, leaves a netlist without coupling unchanged, and fails with a message on a missing file, a garbled capacitor or value, a missing subcircuit or ``.ends``, a net that has no node of its own name and an extraction older than its layout.

Timing of the selection lines
-----------------------------

The quantizer's code is captured at the rising edge of ``phi1``. The encoder's 32 outputs are combinational in that code and in the encoder's state registers, and the state registers take their next value at the following rising edge of ``phi1``. Every ``d[k]`` may change only while ``phi2`` is low and must be stable before ``phi2`` rises. The DAC therefore feeds back code ``n`` in phase 2 of the same clock period ``n``.

No register may be placed between the encoder and the array. One added cycle of delay turns the characteristic polynomial of the loop into z^3 - 2z^2 + 3z - 1, which has a pair of roots of magnitude 1.52, and the modulator is then unstable. ``tests/test_encoder_loop.py`` runs the Verilog encoder in the loop under this rule and holds its codes to those of the Python loop, and a copy with one register between the encoder and ``d`` fails it (Tree encoder, section Verification).

Transfer prediction
-------------------

The transfer testbench compares the block's output at the major-carry codes with a prediction. Each output is predicted from one common element weight, the mean of the 32 extracted element weights, and from the testbench's feedback capacitor. Only a common offset is removed before the largest difference is taken in LSB.

The prediction must not use the weight of each element. A systematic error of single elements from the layout would then be predicted away instead of being counted against the 0.05 LSB limit. For example, 6 fF of wiring capacitance on four elements (5 % of a unit) is 0.1 LSB at code 16 with those four elements on. After the common offset is removed the mean-weight prediction reads 0.079 LSB, at code 15, against the 0.05 LSB limit, while a prediction from each element's own weight reads 0 (``tests/test_review_cases.py``). The transfer testbench is not built yet.

Unit-cell bench
---------------

The bench ``benches/dac_unit.sp`` drives one cell with ideal non-overlapping phases (2 ns of non-overlap, 0.5 ns edges) and holds the top plates at an ideal source at ``vcm``. Each phase is held for ten clock half periods so that the final level is known. Four cycles step both bottom plates through phase-1 levels of 1.15 V, 0.65 V, 2.15 V and 2.65 V on the positive side (the negative side takes the mirror levels), with ``d`` high for the first two cycles and low for the last two, so every plate makes full 2 V steps in both directions in both phases. The inputs and ``d`` step in the middle of a held phase, away from the phase edges.

For every plate and phase the bench prints two figures, and signoff judges each of them at every corner on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Figure
     - Meaning
     - Limit
   * - ``unit.level_mv``
     - Error of the bottom plate against its phase-1 input, or against the reference that ``d`` selects, at the end of the phase
     - at most 2 mV (row ``unit_level``)
   * - ``unit.settle_ns``
     - Time from the 50 % point of the phase at the pin to the last exit from a 2 mV band around that target, within one clock half period of the edge. A plate still outside the band then reads the hold length (976.6 ns).
     - at most 47 ns (row ``unit_settling``)

The settling limit is half of the 94.7 ns charge-transfer window. The bench holds the top plates at an ideal source, so the array's buses and the integrator must fit in the other half. The targets in phase 2 come from the corner's parameters and not from the reference nodes, so a swapped reference reads 2000 mV.

``tests/test_unit_bench.py`` runs the same deck on an ideal stand-in cell of switches and 120 fF capacitors. With 20 kOhm switches the bench reads 16.57 ns for every full step, against R C ln(1000) = 16.58 ns, and stand-ins just past and just inside 47 ns read 47.49 ns and 46.49 ns.

The cell is extracted by Magic with the resistance and the capacitance of its wiring (``parasitics = "rc"``): 191 resistors and 82.9 fF. These are the worst figures of each corner from ``signoff run signoff/dac32.toml --only drawn,spec``, run on 2026-12-21 on the cell with the sizing tool's sizes:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Worst ``settle_ns``
     - Worst ``level_mv``
   * - ``tt``
     - 14.79
     - 5.2e-5
   * - ``ss_hot``
     - 24.42
     - 7.1e-5
   * - ``ff_cold``
     - 8.92
     - 6.8e-5

Every level error is below 0.1 uV, far under the tolerance of ngspice's transient, so those figures show only that every plate reaches its target. On the earlier cell (8.9 um units and 0.3 um gates), wire resistance added at most 0.1 ns to the settling time: 16.58, 27.73 and 9.92 ns with resistance and capacitance at commit c94c6cb, against 16.49, 27.63 and 9.85 ns with capacitance only at commit 1348211 with the same deck (``signoff sim signoff/dac32.toml unit``), both run on 2026-12-21.

The deck turns phase 1 on for the first half nanosecond, so the bottom plates start on their inputs. With both phases off at time zero the plates floated, and with wire resistance the operating point at ``tt`` converged only through ngspice's transient fallback. That start left level errors of up to 3.7e-4 mV, and signoff read that figure as one printed without its unit's prefix. A run on 2026-12-20 of the 8.9 um cell with that start and capacitance only gave 28.16 ns at ``ss_hot``.

The slowest transitions end near the upper reference, where only the PMOS of a gate conducts. The same run gives the cell's area as 404.1 um2.

Settling
--------

The settle testbench (``benches/settle.sp``) runs the 32-element array with ``inp`` and ``inn`` on ``vcm``, as in the DAC-only use. Each side's top plates go to ``vcm`` in phase 1 and to the summing node of an ideal integrator in phase 2 (a voltage-controlled source with a gain of 1e6 and a feedback capacitor of 32 unit ``cap_cmim`` in parallel, reset in phase 1). The top-plate switches open 1 ns before the bottom-plate phase ends, and the phases have 2 ns of non-overlap. After a phase 2 at code 0 and a normal phase 1, phase 2 is held for 500 ns at code 32, and after another phase 1 it is held for 500 ns at code 0. The time runs from the 50 % point of ``phi2`` at the block's pin to the last exit from a 2 mV band around the differential output at the end of the hold. The later of the two steps is printed as ``settle_ns``. An output that never leaves the band, or is still outside it at the end of the hold, reads the hold length, so a switch that is open or far too slow fails the row. The post script ``python -m tamdac.settle`` prints ``settle_error_pct``, the difference from the sizing tool's prediction at the same corner in percent of the measured time.

These figures on the schematic of the array come from ``signoff sim signoff/dac32.toml settle --schematic``, run on 2026-12-22 on the deck of this page, beside the predictions of ``tamdac size`` (see Sizing):

.. list-table::
   :header-rows: 1

   * - Corner
     - Measured ``settle_ns``
     - Predicted
     - ``settle_error_pct``
     - Sizing bound
   * - ``tt``
     - 11.80
     - 12.52
     - 6.0
     - 16.55
   * - ``ss_hot``
     - 19.39
     - 21.21
     - 9.4
     - 31.49
   * - ``ff_cold``
     - 7.05
     - 7.12
     - 0.9
     - 8.92

The rows allow 97 ns and 20 %. The prediction includes the 12.2 fF of bottom-plate wiring of the extracted unit cell, which the schematic lacks, and that is most of the difference at ``tt`` and ``ss_hot``. In the drawn array each bottom plate carries 12.11 to 14.73 fF of wiring, and the wiring in series with a switch reaches 576 ohm (``cells/dac32.wiring`` from ``make wiring`` on 2026-12-22, see Sizing), which the prediction does not hold yet.

On the lumped extraction of ``dac32`` (section Extracted netlist of the benches), the clean-clone CI run of ``signoff run signoff/dac32.toml`` at commit f263f62 on 2026-12-23 measured these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``settle_ns``
     - ``settle_error_pct``
     - ``final_up_v``
     - ``final_down_v``
     - Run on one core
   * - ``tt``
     - 14.04
     - 10.8
     - 2.0099
     - -2.0131
     - 324 s
   * - ``ss_hot``
     - 22.39
     - 5.3
     - 2.0092
     - -2.0118
     - 297 s
   * - ``ff_cold``
     - 8.66
     - 17.8
     - 2.0108
     - -2.0146
     - 288 s

Both rows are met at every corner with ideal references. The wiring adds 12 to 15 fF to each bottom plate and up to 576 ohm in series with the switches, so the array settles 1.6 to 3.0 ns later than the schematic. The prediction does not hold the drawn wiring yet, and at ``ff_cold`` its error of 17.8 % lies closest to the 20 % of the row. The final outputs lie 0.46 to 0.73 % further from zero than the 2 V of the schematic, which the transfer bench will have to predict from the extracted element weights.

In phase 2 each reference feeds 32 bottom plates at every code, and they draw their charge through its source at once, so a resistance R there acts like about 32 R beside each switch. The prediction takes the references as ideal. For 10 ohm, its 7.01 ns of plate settling at ``ff_cold`` scaled by 320 ohm against the largest on-resistance of 10.67 kOhm gives 0.21 ns or more. Runs of the settle testbench with the same resistance added in series with ``vrefp``, ``vrefn``, ``inp`` and ``inn``, on the lumped extraction of commit 681ab58 and otherwise unchanged, measured these figures on 2026-12-23 (one run on one core each, outside CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Series resistance
     - ``settle_ns``
     - ``settle_error_pct``
   * - ``ff_cold``
     - none
     - 8.66
     - 17.8
   * - ``ff_cold``
     - 2 ohm
     - 8.70
     - 18.2
   * - ``ff_cold``
     - 10 ohm
     - 8.89
     - 19.9
   * - ``ff_cold``
     - 12 ohm
     - 8.93
     - 20.3
   * - ``tt``
     - 10 ohm
     - 14.31
     - 12.5
   * - ``ss_hot``
     - 10 ohm
     - 22.69
     - 6.5

The runs measured 0.23 ns for 10 ohm, about 0.023 ns an ohm at ``ff_cold``. With 10 ohm the error is 0.07 points inside the 20 % of ``settling_prediction``, and with 12 ohm the row fails at ``ff_cold``. signoff's own netlist of the same extraction read 8.661 ns and 8.890 ns at ``ff_cold`` without and with 10 ohm, within 0.002 ns of the lumped one (section Extracted netlist of the benches). The 97 ns of ``settling`` keeps a wide margin in every case. Resistors of 200 ohm in series with ``phi1``, ``phi2`` and every ``d[k]`` moved ``settle_ns`` at ``ff_cold`` by 0.001 ns in the same kind of run.

The deck keeps its time steps near 0.13 ns in the first 30 ns of each held phase 2, where the readings fall, and near 0.65 ns up to 100 ns, where a reading could still meet the row. On the schematic about 70 % of the time points lay in those two windows when the fine steps ran for the whole 100 ns. Shortening the fine window to 40 ns moved ``settle_ns`` by 0.004 ns at ``tt`` and ``ss_hot`` and by less than 0.0001 ns at ``ff_cold`` on the schematic, and by 0.00002 ns at ``tt`` on the lumped extraction, where ``settle_error_pct`` moved by 0.0001, against 0.97 ns and 0.2 that 1 % of the two rows allows (design review R12). The run on the lumped extraction took 401 s instead of 625 s on a machine loaded with other runs. Shortening it again to 30 ns, after the CI run at commit f263f62 had taken 50 min 41 s, moved ``settle_ns`` by at most 0.004 ns on the schematic and 0.00005 ns on that run's lumped extraction at every corner, and ``settle_error_pct`` by at most 0.0006. The deck also sets ``pivtol`` to 1e-20, as the noise deck does. Without it a run of the lumped extraction at ``ff_cold`` took about 25 minutes instead of 342 s and read the same within 0.0001 ns, and runs at ``ss_hot`` took about twice as long as with it.

``tests/test_settle_bench.py`` runs the deck on a stand-in array of ideal switches and capacitors. With 20 kOhm switches it reads 16.48 ns against R C ln(2 V / 2 mV) = 16.46 ns. Stand-ins aimed just past and just inside 97 ns read 97.52 ns and 96.52 ns, and an open switch reads the hold length. A clocked run of the same deck, with phase 2 no longer held, shows what the hold is for (design review R1). A stand-in with a 25 ns time constant reads 173 ns held, but its clocked output is still 47 mV short when the top-plate switch opens. On the schematic at ``ss_hot``, the clocked output at that instant lies within 1 uV of the held output for both codes.

Noise
-----

The noise testbench (``benches/noise.sp``) holds the switches of one phase closed with static gate levels and runs ngspice's ``.noise`` at the differential output of an ideal integrator. Both sides' top plates sit on the summing nodes in both phases and the integrator's reset is open, so each phase's sampled noise reaches the output. The feedback capacitor of each side is 32 unit ``cap_cmim`` in parallel, and a 1 TOhm resistor with ``noisy=0`` sets the operating point. Phase 1 puts the bottom plates on ``inp`` and ``inn`` (both on ``vcm``). Phase 2 puts them on the references at code 32. The deck runs one phase, then changes the held phase with ``alterparam`` and runs the other.

For each phase the deck runs one noise sweep from 1 Hz to 100 GHz, ten points a decade, on one operating point. It takes the rms output noise over the whole sweep, the differential gain from the held phase's terminals to the output as the mean ratio of the output to the input-referred spectrum from 10 Hz to 20 kHz, and the in-band rms noise by integrating the output spectrum over linear frequency from 10 Hz to 20 kHz, with the partial steps at both ends taken at the level of their in-band point, which is exact for the flat spectrum in the band. The post script ``python -m tamdac.noise`` squares each rms value and divides it by the square of the same phase's gain, so the capacitor corner of the feedback capacitor drops out. It then reports these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``noise_v2``
     - Sum of both phases' sampled variances times 2 fband / fclk (the in-band share, 1/128)
   * - ``noise_dbfs``
     - ``noise_v2`` against fullscale^2 / 2, with a 2 V full-scale peak
   * - ``band_dbfs``
     - The larger of the two phases' integrals from 10 Hz to 20 kHz, against fullscale^2 / 2
   * - ``noise_error_pct``
     - Difference of ``noise_v2`` from the sizing tool's prediction 4 kT / (N C_u) x 2 fband / fclk at the same corner (its temperature and capacitor corner), in percent of the measurement

These figures come from ``signoff sim signoff/dac32.toml noise --schematic``, run on 2026-12-21 on the schematic of the array at commit c2434f5, beside the predictions of ``tamdac size``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``noise_dbfs``
     - Predicted
     - ``noise_error_pct``
     - ``band_dbfs``
   * - ``tt``
     - -107.71
     - -107.70
     - 0.14
     - -129.82
   * - ``ss_hot``
     - -106.87
     - -106.88
     - 0.34
     - -125.49
   * - ``ff_cold``
     - -108.37
     - -108.34
     - 0.62
     - -132.44

The rows allow -100 dBFS for both noise figures and 20 % for the prediction. The sampled noise is kT/C noise, so it does not depend on the switches' resistance, and the tool's prediction from the unit capacitance alone lies within 0.7 %. The in-band figure is the switches' white noise, 4 kT R_on / N of each side, and it is largest at ``ss_hot``, where the gates are weakest. A run of the deck takes 10 to 17 s per corner on one core. At ``ff_cold`` the devices that are off leave pivots below ngspice's default pivot tolerance, and the sparse solver then reordered its matrix on most iterations and took 123 s. The deck sets ``pivtol`` to 1e-20, and the printed figures agree with the slower run to every digit. KLU is not used because the noise analyses printed no totals with it.

On the lumped extraction of ``dac32`` (section Extracted netlist of the benches), the clean-clone CI run at commit f263f62 on 2026-12-23 measured these figures, each corner in 39 to 54 s on one core, against 6 to 9.5 minutes a corner on signoff's own netlist in the run at commit c7fe248:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``noise_dbfs``
     - ``noise_error_pct``
     - ``band_dbfs``
   * - ``tt``
     - -108.08
     - 9.2
     - -129.63
   * - ``ss_hot``
     - -107.21
     - 7.9
     - -125.40
   * - ``ff_cold``
     - -108.78
     - 10.6
     - -132.18

All three rows are met. The measured gain from the held phase's terminals rises from 1.000 on the schematic to 1.0053 to 1.0070, because the wiring adds capacitance at the bottom plates, and the sizing tool's prediction does not hold the wiring yet, so its error grows from 0.6 % to 10.6 %. Until commit 1ed4db9 the deck ran an AC analysis and two noise sweeps a phase, each with its own operating point, and the band sweep, twenty points a decade from 10 Hz, ended at its last point below 20 kHz, 19,953 Hz. On this machine on 2026-12-22 that deck took 26 to 30 minutes a corner on the extracted array, at ``tt`` just past signoff's 30 minutes. The deck now takes one operating point and one sweep a phase. Each operating point of the extracted array still needs ngspice's dynamic gmin stepping, which took 4 to 7.5 minutes in those runs, and each sweep about 100 s. Going straight to 20 fixed gmin steps (``noopiter gminsteps=20``) brought a corner to 11 minutes at ``tt`` and ``ss_hot`` and 19 at ``ff_cold`` in runs outside signoff, but in the CI run at commit 57fd7f2 the fixed steps failed at ``ff_cold`` on an extraction whose elements Magic had numbered in another order, and ngspice fell back to source stepping, which had not finished when the run was stopped 20 minutes after it began, so the deck keeps the dynamic stepping. With the fixed steps, at every corner the deck printed the same whole-spectrum noise within 1e-9 on the extracted array, the gain within 1e-6, and the in-band noise 0.12 % higher in rms, 0.01 dB, because the band now runs to 20 kHz.

Note that the ideal integrator passes the noise of the 55 mOhm that the PDK's ``cap_cmim`` holds in series with each feedback unit up to the 100 GHz end of the sweep. That adds 5.6e-12 V2 to each phase at ``tt``, 0.26 % of the sampled noise.

``tests/test_noise_bench.py`` runs the deck on stand-ins of resistors and capacitors. With 120 fF units and only the positive side's phase-1 resistors noisy, phase 1 reads kT/C_tot = 1.08e-9 V2 within 1 %, the quiet phase reads the feedback units' series resistance (5.6e-12 V2 by hand), and the band reads 4 kT R / N. Halving the units reads 3.03 dB more, which a bench that referred the noise through a fixed capacitor would read 3 dB less. With every resistor noisy, the two phases sum to 4 kT / C_tot, and the band is taken from the phase with the larger resistance in either order. On the schematic at ``tt`` each phase reads 2 kT / C_tot within 2 %, with the 119.17 fF units of the kit's model (design review R3).

Supply ripple
-------------

The ripple testbench (``benches/ripple.sp``) runs two copies of the array in one clocked transient, one with ``vdrv`` at ``vdd + ripple`` and one at ``vdd - ripple``, while the clock, the data and the references are the same for both. A 1 kHz ripple is quasi-static at a 5.12 MHz clock, so half the difference of the two outputs is the error amplitude that a 50 mV ripple produces. Both copies share the transient's time points, so the difference carries no error from the step control. The clock, the top-plate switches and the integrator are those of the settle testbench, with the integrator reset in every phase 1, and each side's feedback capacitor is 32 unit ``cap_cmim`` in parallel. The codes 0 and 32 (every ``d[k]`` low, then every ``d[k]`` high) are held for two clock periods each. Each output is read where the top-plate switch starts to open in the second period, and the post script ``python -m tamdac.ripple`` prints ``ripple_dbfs``, the half difference at the worst code against the 2 V full-scale peak. The post script fails when the two copies read the same output at every code, because the testbench then cannot see ``vdrv``.

On the schematic of the array, ``signoff sim signoff/dac32.toml ripple --schematic`` with the deck of this page, run on 2026-12-22, read these figures beside the predictions of ``tamdac size`` (see Sizing):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ripple_dbfs``
     - Worst code
     - Predicted ``ripple_dbfs``
   * - ``tt``
     - -143.26
     - 0
     - -434.0
   * - ``ss_hot``
     - -164.97
     - 32
     - -277.1
   * - ``ff_cold``
     - -147.91
     - 32
     - -662.8

The row allows -60 dBFS. On the schematic the only path from ``vdrv`` to the output is the change of the switches' on-resistance with their gate drive, and the plates have settled for 30 time constants or more at the reading, so the testbench reads the floor of the simulation, 0.14 uV at ``tt``. The prediction adds the settling residue at both gate drives and the gate overlap charge on the plates, and it lies far below that floor. The extracted unit cell has a further path, from the driver's gate nets to the top-plate wiring, which the prediction does not model. One extracted cell with a feedback capacitor of one unit reads 3.4 uV (-115.4 dBFS) at ``tt`` in the quasi-static pair of ``make ripple-transient``, still 55 dB below the row.

On the lumped extraction of ``dac32`` (section Extracted netlist of the benches), the clean-clone CI run at commit f263f62 on 2026-12-23 measured these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ripple_dbfs``
     - Code 0
     - Code 32
     - Run on one core
   * - ``tt``
     - -105.75
     - 10.31 uV
     - 0.66 uV
     - 453 s
   * - ``ss_hot``
     - -106.59
     - 9.36 uV
     - 0.81 uV
     - 430 s
   * - ``ff_cold``
     - -106.42
     - 9.55 uV
     - 0.97 uV
     - 490 s

The row is met at every corner by more than 45 dB. The error comes from the coupling of the gate nets, which swing to ``vdrv``, into the plates and the top-plate buses (design review R16), and it is largest at code 0 at every corner. The figure depends on the extraction at the level of a few uV. Four extractions of the same GDS on 2026-12-22 and 2026-12-23, each lumped, read -104.48, -105.34, -105.75 and -107.24 dBFS at ``tt``, in decks that read code 0 alike, a spread of 2.8 dB that lies far inside the row and well above what the lumping moves (0.42 dB). The deck ran codes 0, 16 and 32 until this change. On one lumped extraction code 16 read 3.80, 3.22 and 6.20 uV at ``tt``, ``ss_hot`` and ``ff_cold`` against 8.69, 9.29 and 8.41 uV at code 0, and on another the deck with and without code 16 read code 0 within 6 nV at ``tt`` (0.003 dB), in 737 s and 536 s. The deck therefore runs codes 0 and 32 only. A step limit of 10 ns instead of 5 ns moved the figure by 1.2 dB at ``tt``, more than 1 % of the row, and was not taken.

``tests/test_ripple_bench.py`` runs the testbench on a stand-in of ideal switches whose phase-2 resistance scales as vdd / v(vdrv), so that the plates settle faster on the higher supply. With 170 kOhm the first-order residue at the reading gives -63.35 dBFS by hand and the testbench reads -63.43 dBFS, and stand-ins aimed 0.5 dB past and inside -60 dBFS read -59.54 and -60.54 dBFS. With a slow phase 1, a third period of each code reads within 1 uV of the second. On the schematic at ``tt``, codes 32 and 0 read +2 V and -2 V within 1 %.

The second simulation of the figure is ``make ripple-transient`` (Driver-supply ripple of one unit cell). It drives ``vdrv`` of one cell with a 50 mV sine and takes the output's component at the ripple frequency by an FFT of one reading per clock period. The sine runs at 10 kHz, because two periods at 1 kHz on the extracted cell would take about 17 hours on one core. One ripple period is still 512 clock periods, so the supply is quasi-static for the plates. In the run at commit 7eb6529 the stand-in with its known path read 2003 uV in the transient against 1968 uV quasi-statically (0.15 dB), near the row. The extracted cell read 5.9 uV in the transient against 3.4 uV quasi-statically (4.7 dB). That difference lies within the transient's own floor, because about a quarter of the extracted cell's readings jump by 10 to 280 uV from one period to the next and the neighbouring FFT bins read 1.8 to 8.8 uV. The transient therefore confirms the quasi-static reading where the error is near the row, and on the extracted cell it bounds the error at about -110 dBFS, 50 dB below the row, without resolving the 3.4 uV. An earlier run over two ripple periods with the reading at the edge itself read 1.9 uV with the same scatter.
