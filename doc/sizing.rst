Sizing
======

The sizing tool derives the unit capacitor, the transmission-gate width and the width of the local driver of the DAC from its own ngspice sweeps of the PDK's thick-oxide devices, and it predicts the error that ripple on the driver supply ``vdrv`` leaves at the output. It writes its sizes and its predictions for every corner of the specification to ``build/sizing/dac32.json``, and signoff compares the predictions with the testbenches. ``make`` runs it ahead of the layouts.

.. code-block:: sh

   tamdac characterise            # kit sweeps into build/sizing/sweeps
   tamdac size                    # sizes and predictions into build/sizing/dac32.json
   tamdac size --elements 16      # the 16-element array, into build/sizing/dac16.json

Kit sweeps
----------

``tamdac characterise`` runs three kinds of ngspice decks at every corner of ``signoff/dac32.limits.toml``, each in its own folder under ``build/sizing/runs`` (or the folder given with ``--runs``) on one thread, as many at once as there are cores. The models load through the PDK's ``.spiceinit`` with ``cornerMOShv.lib`` and the corner's process, supply and temperature.

* The on-resistance of one transmission gate (``sg13_hv_nmos`` and ``sg13_hv_pmos`` in parallel at their minimum lengths, both on) against the plate voltage from ``vrefn`` to ``vrefp`` in 25 mV steps, with 10 mV across the gate. The NMOS gate and the PMOS n-well are at the gate drive, which takes three values: the corner's supply and the supply moved up and down by the corner's ``ripple`` parameter (50 mV). The PMOS gate is at 0 V. The widths run from the PCell's minimum to its maximum (0.3, 0.4, 0.5, 0.7, 1, 2, 5 and 10 um), read from the PDK's technology parameters. The results go to ``gate_<corner>.txt``, one row for each gate drive and plate voltage.
* In the same deck, an operating point of the gate with both gates at the supply (NMOS on, PMOS off) and the plate at ``vcm``. The overlap capacitance ``cgsol`` on the plate side of each device goes to ``overlap_<corner>.txt``.
* The edges of the local driver in ``cells/dac_unit.spice``. Every MOS of the cell that does not touch a bottom plate (``botp``, ``botn``) is given one width, from the PCell's minimum upward (0.3, 0.5, 1 and 2 um), while the switches keep their drawn sizes. For each of the six gate signals and each of its two edges, the deck measures the edge finish, which is the time from the 50 % point of the phase at the cell's pin to the last crossing of 10 % (falling) or 90 % (rising) of ``vdrv`` within the following quarter period. The results go to ``edges_<corner>.txt``.
* The delay of the driver as drawn, from the 50 % point of a phase at the pin to the 50 % point of each gate signal that it turns on. The results go to ``driver_<corner>.txt``, and the settling prediction adds the largest of them.

Before any ngspice run, the tool counts the points that each deck asks for: the plate voltages of a gate sweep at its three drives (243), and the stop time of a driver transient over its largest step of 20 ps (19,531 for the delay and 21,973 for the edges at 5.12 MHz). A deck that asks for more than 100,000 points is refused with a message and exit status 2, so a wrong clock period cannot start a run that does not end.

The tables that the tests read are kept in ``tests/cases``, and ``make sweeps`` rewrites them. The first line of each table names the command that wrote it. ``make`` writes the same twelve tables into ``build/sizing/sweeps`` before the tests run, and ``tests/test_sizing.py`` requires each of them to equal the committed copy from its second line on, at all three corners, so a change to the decks that moves any figure fails until ``make sweeps`` has rewritten the tables. The test also fails when a table is missing or older than one of the sources that the Makefile lists for it (``SIZING_INPUTS``), so run ``make sizing`` before ``pytest`` after you change them. ``make test`` does that for you.

Unit capacitor
--------------

Both phases and both sides sample kT/C noise, so the DAC adds 4 kT / (N C_u) per clock, of which the share 2 fband / fclk = 1/128 falls in band. The DAC is allotted a quarter of the power of the ``noise`` row (-100 dBFS), which is -106.02 dBFS of fullscale^2 / 2. At 125 C, the hottest corner, this needs 107.36 fF for 32 elements. The tool finds the smallest square side on the PDK's 5 nm grid whose capacitance reaches that value at the low-capacitance corner ``cap_bcs``. It reads the area and edge capacitance (1.5 fF/um2 times 0.9, and 40 aF/um) and the temperature coefficients of ``cmim_core`` from the PDK's model files. The side is checked against rules MIM.a, MIM.f and MIM.g.

The result is 8.86 um, which gives 107.43 fF at ``cap_bcs`` and 125 C and 119.17 fF at ``cap_typ`` and 27 C. One grid step less would fall short. The design review's 8.2 um unit is 92.1 fF at ``cap_bcs`` and adds -105.4 dBFS, which is short of the allocation.

Switch width
------------

A bottom plate settles through one transmission gate. For the width, the tool bounds the settling time of a full-scale step by

   t_bound = t_driver + ln(2 V / 2 mV) x R_on x (C_u + C_wiring)

where R_on is the largest on-resistance over the plate's range from ``vrefn`` to ``vrefp`` at that corner. C_u is the unit at the corner's capacitor corner and temperature. C_wiring is the 12.2 fF of wiring on the bottom plate ``botp`` of ``dac_unit`` as extracted with resistance and capacitance by ``signoff run`` on 2026-12-21 (12.23 fF summed over the capacitors on ``botp`` in that run's netlist). The tool keeps it as a constant and writes it to the JSON as ``plate_wiring_ff``, which a test holds to 12.2 fF and to the difference between each corner's plate and unit capacitance. The tool does not read the wiring of the drawn array yet. Its table (see Drawn wiring) gives up to 14.73 fF on a bottom plate and up to 576 ohm of wiring in series with a switch, which the bound does not hold today. The bound must stay within the charge-transfer window with a margin of 3 at every corner. The window is the half period less the 2 ns of non-overlap and the 1 ns by which the top-plate switch opens early, 94.66 ns at 5.12 MHz, so the bound is 31.55 ns. The tool starts at the PCell's minimum width and widens the NMOS and the PMOS together in grid steps until every corner meets the bound. Between two swept widths, the conductance is interpolated linearly in width.

At the minimum width of 0.3 um, the gate reaches 36.05 kOhm at 2.05 V at ``ss_hot``. At that voltage the NMOS is nearly off and the PMOS is not fully on, and the bound is 35.6 ns. The tool therefore widens both devices to 0.345 um.

Drawn wiring
------------

``make wiring`` extracts the drawn ``dac32`` with ``signoff extract signoff/dac32.toml dac32`` (Magic, with wire resistance and capacitance) and writes ``cells/dac32.wiring`` from the flat netlist with ``python -m tamdac.wiring``. It needs the layout of ``make gds``. The table has one row for each element and side and one line for each top-plate bus:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - ``element``, ``instance``
     - Element k and its ``dac_unit`` instance, whose ``d`` pin is on ``d[k]`` in ``cells/dac32.spice``. The extraction names the pieces of the instance's bottom plates ``xrRcC_botp`` and ``xrRcC_botn``, optionally followed by ``__`` and Magic's own suffix.
   * - ``side``
     - ``p`` for ``botp`` or ``n`` for ``botn``
   * - ``plate_ff``
     - Every extracted capacitor with one end on the bottom plate and the other on another net, in fF. A coupling is counted whole, as if the other net stood still. Capacitors between two pieces of the plate and the unit's ``cap_cmim`` are left out.
   * - ``vrefp_ohm``, ``vrefn_ohm``
     - Wiring in series with the switch to that reference: the reference bus from its port to the switch, and the plate from the switch to the ``cap_cmim``
   * - ``bus topp``, ``bus topn``
     - Every extracted capacitor with one end on the top-plate bus, in fF, the ``cap_cmim`` devices left out

The resistances are solved from each net's resistor network with the port or the capacitor's terminal held at 0 V. In phase 2 every element has one plate on each reference, and on the bus all of them are taken to draw the same current at once, as in a full-scale step. A plate's current divides between its NMOS and PMOS by their on-resistance, so each element is counted at whichever of its switch terminals on that reference gives the largest drop. This bounds every code. On the plate side the larger of the two devices' paths is taken.

The run of ``make wiring`` on 2026-12-22, on the layout that ``make`` built at commit ec94d0c and committed at 4df4d4a, gave these figures:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Least
     - Largest
   * - ``plate_ff`` on ``botp``
     - 13.135
     - 14.728 (elements 7, 27 and 31)
   * - ``plate_ff`` on ``botn``
     - 12.112
     - 13.114
   * - ``vrefp_ohm``
     - 156.6
     - 576.3 (element 1, ``botn``)
   * - ``vrefn_ohm``
     - 160.1
     - 558.7

The top-plate buses carry 185.979 fF (``topp``) and 167.685 fF (``topn``). In the array a bottom plate also couples to its neighbours, the ``d`` lanes and the other plate of its element, so it carries more than the 12.23 fF of ``dac_unit`` extracted alone. An element alone would see 59 to 103 ohm of reference bus and 56 ohm of plate wiring, and the bus shared by all 32 elements adds up to about 520 ohm at the far elements. Note that the coupling between the two plates of an element (0.85 fF on element 1) loads each plate twice over in a full-scale step, because the plates move apart, and the table counts it once. The extraction took 12 to 16 s on two cores and the reader about 6 s.

``make test`` builds ``build/wiring/dac32.wiring`` from a fresh extraction whenever the layout of ``dac32`` or one of the sources listed in the Makefile (``WIRING_INPUTS``) is newer. ``tests/test_wiring.py`` fails when that copy is missing, older than its sources, or differs from ``cells/dac32.wiring`` by more than 0.01 fF or 1 ohm in any figure. Magic numbers the nets of two extractions of one GDS differently, so the figures are compared, not the text, and two such extractions gave the same printed figures. After a layout change, run ``make wiring`` and commit the table.

``tests/test_wiring.py`` also runs the reader on a hand-written extraction of two elements (``tests/cases/wiring_extracted_dac2.spice``) whose element 1 carries 3.5 fF on ``botp`` and 1.5 fF on ``botn``, 300 and 240 ohm from ``botp`` to ``vrefp`` and ``vrefn``, and 320 and 270 ohm from ``botn``, all summed by hand in the file's comments. It picks the worst plate and the worst series wiring with the worse element placed first and last in the table.

``python -m tamdac.wiring`` exits with status 2, prints one line and leaves no table when the netlist has no wiring resistors (an extraction with capacitance only), when a bottom plate lacks its ``cap_cmim``, one NMOS and one PMOS to each reference or any of the six switch terminals of a unit, when a switch terminal is not joined to its port through the wiring, or when a line is not a wiring resistor or capacitor or a device. The reader of the committed table refuses a missing table, a garbled line, a value that is not finite and positive, a missing or repeated element or side, and a missing bus line.

Settling prediction
-------------------

The bound is deliberately pessimistic, so the prediction that signoff compares with the settle testbench is computed separately. In the testbench, both plates of every element start at ``vcm`` after phase 1. In phase 2 one plate goes to ``vrefp`` and the other to ``vrefn``, and the differential output follows the sum of their charges. Each plate is modelled as dV/dt = (V_final - V) / (R_on(V) C), with R_on(V) taken from the sweep at the plate's own voltage. The references are taken as ideal sources. The two remaining errors are summed, and the predicted ``settle_ns`` is the driver delay plus the time at which the sum falls below 2 mV. The plate going to ``vrefp`` passes the slow region near 2 V and dominates. Its final approach runs through the on-resistance near ``vrefp`` (21.9 kOhm at ``ss_hot``) instead of the worst one, and the other plate has settled by then, so the sum needs ln(1 V / 2 mV) time constants instead of ln(1000).

Driver
------

The driver must turn every switch fully on or off inside the 2 ns non-overlap, so that a phase-1 switch never conducts together with a phase-2 switch. The tool reads the edge finishes of every swept driver width at every corner and picks the least width at which every edge at every corner finishes inside 2 ns. It reports the latest edge of each corner, the margin that remains at the corner with the least margin, and whether the width is the PCell's minimum.

At the PCell's minimum of 0.3 um, the latest edge is the rise of ``bb`` at ``ss_hot``, which finishes 0.406 ns after the 50 % point of ``phi2``. That leaves 1.595 ns of the non-overlap, so the driver stays at the minimum, as drawn in ``cells/dac_unit.spice`` and in the layout generator. Wider drivers gain little (0.348 ns at 2 um), because the load is mostly the switches' gates.

Ripple prediction
-----------------

A slow ripple on ``vdrv`` changes the gate drive of the switches, so the plates settle through a slightly different on-resistance and the gates couple a slightly different overlap charge into the plates. The ``ripple`` row allows -60 dBFS for 50 mV at 1 kHz, and the tool keeps its prediction at least 10 dB below that, at -70 dBFS. At 1 kHz the ripple is quasi-static against the 5.12 MHz clock, so the tool evaluates the full-scale step (code 32) once with the gate drive at ``vdd + ripple`` and once at ``vdd - ripple``. ``ripple_v`` is half the difference of the two outputs, and ``ripple_dbfs`` is that amplitude against the 2 V full-scale peak.

The output is read when the top-plate switch opens, 94.66 ns after the phase-2 switch closes. Each plate settles from ``vcm`` to its reference through the on-resistance swept at its own gate drive, as in the settling prediction. Below an error of 1 uV the plate is so close to its reference that the tool continues the residue analytically as exp(-t / (R_ref C)), with R_ref the on-resistance at the reference. Every residue is kept as a logarithm, so figures far below the smallest double still come out finite. The residues of both plates are shortfalls of the output at both gate drives, and ``ripple_signed_v`` holds the change of the full-scale output for a rise of ``vdrv`` with its sign.

When the phase-2 switch closes, its NMOS gate rises to ``vdrv`` and its PMOS gate falls from it, so the plate starts from ``vcm`` plus (C_ov,n - C_ov,p) ``vdrv`` / (C_u + C_wiring). The overlap capacitances are the ``cgsol`` operating-point values of the PSP models at the switch width, with both gates at the supply and the plate at ``vcm``. These are the derivatives of the overlap charge with respect to ``vdrv`` at the end of the NMOS swing and the start of the PMOS swing, so they give the part of the charge that follows the ripple. The kick is 1.5 to 2.3 mV and moves both plates of an element the same way, so it cancels in the differential output except for the difference of their decay. ``ripple_settle_v`` is the prediction without the kick, and ``ripple_overlap_v`` is what the kick adds. Channel charge and the phase-1 switch, which opens after the top plate has been released, are not modelled.

Near ``vrefp`` the gate conducts mostly through the PMOS, whose n-well is ``vdrv``. A higher ``vdrv`` raises its threshold, so at ``tt`` and ``ss_hot`` the on-resistance at ``vrefp`` rises with the supply (21.72 kOhm at 2.95 V and 22.11 kOhm at 3.05 V at ``ss_hot``) and the full-scale output falls. At ``ff_cold`` the NMOS still conducts at ``vrefp`` and the sign is reversed. In every case the plates have settled for about 30 time constants or more at the reading instant, so the prediction is far below the row.

Results
-------

These figures come from ``tamdac size --sweeps tests/cases``, run on 2026-12-21 at commit 202dc94. The sweeps were written by ``make sweeps`` on the same day, from the unit cell at its current sizes, before commit 57eca12 took them in.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_u (fF)
     - Worst R_on (kOhm)
     - Time constant (ns)
     - Driver (ns)
     - Bound (ns)
     - Margin on 94.66 ns
     - Predicted ``settle_ns``
     - Sampled noise (dBFS)
     - Latest edge (ns)
     - Ripple (V)
     - Ripple (dBFS)
   * - ``tt``
     - 119.17
     - 18.07
     - 2.374
     - 0.154
     - 16.55
     - 5.72
     - 12.52
     - -107.70
     - 0.294
     - 4.0e-22
     - -434.0
   * - ``ss_hot``
     - 130.99
     - 31.59
     - 4.523
     - 0.239
     - 31.49
     - 3.01
     - 21.21
     - -106.88
     - 0.406
     - 2.8e-14
     - -277.1
   * - ``ff_cold``
     - 107.37
     - 10.67
     - 1.276
     - 0.107
     - 8.92
     - 10.61
     - 7.12
     - -108.34
     - 0.240
     - 1.4e-33
     - -662.8

The latest edge is taken at the chosen driver width of 0.3 um. The JSON holds the same figures for each corner, together with the sizes, the inputs of each equation, the driver's margin and whether each width is the PDK's minimum.

Refusals
--------

``tamdac size`` exits with status 2, prints one line and leaves no JSON file in the following cases: an element count other than 8, 16 or 32, an unknown corner given with ``--corner``, a budget that is not a negative number of dBFS, a missing or garbled sweep, overlap, edge or driver table, edge tables of different driver widths, a sweep that does not cover the plate's range or lacks a gate drive, a unit that would exceed rule MIM.g, no width up to the PCell's maximum that settles in time, no swept driver width whose edges finish inside the non-overlap, a predicted ripple above -70 dBFS, and a PDK that is not installed under ``PDK_ROOT``. ``tamdac characterise`` refuses an unknown corner, a missing unit-cell schematic, a gate signal that does not finish its edge and a missing PDK the same way.

Checks
------

``tests/test_sizing.py`` holds the allocation to a hand calculation and the unit to at least 107 fF at ``cap_bcs`` (design review R6). It compares the bound at ``ss_hot`` with the closed-form expression and requires every corner to keep its margin. The prediction must give R C ln(1000) for a constant resistance, and it must follow the slower plate when the two plates settle through 30 kOhm and 3 kOhm, in either direction. Two sets of scaled sweep tables leave the minimum gate just inside and just past the margin, and the tool keeps or widens it. One sweep point (1.65 V at ``tt``, 0.3 um) must agree within 2 % with the inverse of the sum of the two devices' drain conductances at the operating point, and it agrees within 0.4 % (10,150 ohm swept, 10,115 ohm from the conductances). The test also fails when the sizes in ``cells/dac_unit.spice``, in the layout generator or in the settle testbench's feedback capacitor differ from the tool's result, and when a driver device of the schematic is not at the tool's driver width.

For the driver, the tests hold the choice to the least passing width when the finishes fall with width and when they rise, and when a corner other than the slow one misses at the minimum. Scaled edge tables put the latest edge at ``ss_hot`` 1 ps inside and 1 ps past the non-overlap, and the tool keeps or widens the driver. The edge finish is compared with hand times on a synthetic waveform that rings back through 90 % once. For the ripple, tables of one resistance at each gate drive (20 kOhm raised and 22 kOhm lowered, and the reverse in the library call) must give exp(-t / R- C) - exp(-t / R+ C) with its sign within 0.1 %, in the library call and in a whole sizing run. A table with a step in resistance at ``vcm`` checks the overlap kick against its closed form, and a residue of 728 time constants must stay finite. Tables that put ``ff_cold`` 0.05 dB inside and past -70 dBFS must pass and be refused. The overlap of the 0.3 um PMOS at ``ss_hot`` must agree within 2 % with its gate-to-plate capacitance from an ngspice AC analysis, and it agrees to 0.01 % (53.60 aF).
