Sizing
======

The sizing tool derives the unit capacitor and the transmission-gate width of the DAC from two equations and from its own ngspice sweeps of the PDK's thick-oxide devices. It writes its sizes and its predictions for every corner of the specification to ``build/sizing/dac32.json``, and signoff compares the predictions with the testbenches. ``make`` runs it ahead of the layouts.

.. code-block:: sh

   tamdac characterise            # kit sweeps into build/sizing/sweeps
   tamdac size                    # sizes and predictions into build/sizing/dac32.json
   tamdac size --elements 16      # the 16-element array, into build/sizing/dac16.json

Kit sweeps
----------

``tamdac characterise`` runs two kinds of ngspice decks at every corner of ``signoff/dac32.limits.toml``, each in its own folder under ``build/sizing/runs`` on one thread, as many at once as there are cores. The models load through the PDK's ``.spiceinit`` with ``cornerMOShv.lib`` and the corner's process, supply and temperature.

* The on-resistance of one transmission gate (``sg13_hv_nmos`` and ``sg13_hv_pmos`` in parallel at their minimum lengths, the n-well on the supply, both gates fully on) against the plate voltage from ``vrefn`` to ``vrefp`` in 25 mV steps, with 10 mV across the gate. The widths run from the PCell's minimum to its maximum (0.3, 0.4, 0.5, 0.7, 1, 2, 5 and 10 um), read from the PDK's technology parameters. The results go to ``gate_<corner>.txt``.
* The delay of the local driver in ``cells/dac_unit.spice``, from the 50 % point of a phase at the cell's pin to the 50 % point of each gate signal that it turns on. The results go to ``driver_<corner>.txt``.

The tables that the tests read are kept in ``tests/cases``, and ``make sweeps`` rewrites them. The first line of each table names the command that wrote it.

Unit capacitor
--------------

Both phases and both sides sample kT/C noise, so the DAC adds 4 kT / (N C_u) per clock, of which the share 2 fband / fclk = 1/128 falls in band. The DAC is allotted a quarter of the power of the ``noise`` row (-100 dBFS), which is -106.02 dBFS of fullscale^2 / 2. At 125 C, the hottest corner, this needs 107.36 fF for 32 elements. The tool finds the smallest square side on the PDK's 5 nm grid whose capacitance reaches that value at the low-capacitance corner ``cap_bcs``. It reads the area and edge capacitance (1.5 fF/um2 times 0.9, and 40 aF/um) and the temperature coefficients of ``cmim_core`` from the PDK's model files. The side is checked against rules MIM.a, MIM.f and MIM.g.

The result is 8.86 um, which gives 107.43 fF at ``cap_bcs`` and 125 C and 119.17 fF at ``cap_typ`` and 27 C. One grid step less would fall short. The design review's 8.2 um unit is 92.1 fF at ``cap_bcs`` and adds -105.4 dBFS, which is short of the allocation.

Switch width
------------

A bottom plate settles through one transmission gate. For the width, the tool bounds the settling time of a full-scale step by

   t_bound = t_driver + ln(2 V / 2 mV) x R_on x (C_u + C_wiring)

where R_on is the largest on-resistance over the plate's range from ``vrefn`` to ``vrefp`` at that corner. C_u is the unit at the corner's capacitor corner and temperature. C_wiring is the 12.2 fF of wiring on the bottom plate ``botp`` of ``dac_unit`` as extracted with resistance and capacitance by ``signoff run`` on 2026-12-21. The bound must stay within the charge-transfer window with a margin of 3 at every corner. The window is the half period less the 2 ns of non-overlap and the 1 ns by which the top-plate switch opens early, 94.66 ns at 5.12 MHz, so the bound is 31.55 ns. The tool starts at the PCell's minimum width and widens the NMOS and the PMOS together in grid steps until every corner meets the bound. Between two swept widths, the conductance is interpolated linearly in width.

At the minimum width of 0.3 um, the gate reaches 36.05 kOhm at 2.05 V at ``ss_hot``. At that voltage the NMOS is nearly off and the PMOS is not fully on, and the bound is 35.6 ns. The tool therefore widens both devices to 0.345 um.

Settling prediction
-------------------

The bound is deliberately pessimistic, so the prediction that signoff compares with the settle testbench is computed separately. In the testbench, both plates of every element start at ``vcm`` after phase 1. In phase 2 one plate goes to ``vrefp`` and the other to ``vrefn``, and the differential output follows the sum of their charges. Each plate is modelled as dV/dt = (V_final - V) / (R_on(V) C), with R_on(V) taken from the sweep at the plate's own voltage. The two remaining errors are summed, and the predicted ``settle_ns`` is the driver delay plus the time at which the sum falls below 2 mV. The plate going to ``vrefp`` passes the slow region near 2 V and dominates. Its final approach runs through the on-resistance near ``vrefp`` (21.9 kOhm at ``ss_hot``) instead of the worst one, and the other plate has settled by then, so the sum needs ln(1 V / 2 mV) time constants instead of ln(1000).

Results
-------

``tamdac size`` on the committed sweeps in ``tests/cases``, which were written on 2026-12-21 from the unit cell at its current sizes:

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
   * - ``tt``
     - 119.17
     - 18.07
     - 2.374
     - 0.154
     - 16.55
     - 5.72
     - 12.52
     - -107.70
   * - ``ss_hot``
     - 130.99
     - 31.59
     - 4.523
     - 0.239
     - 31.49
     - 3.01
     - 21.21
     - -106.88
   * - ``ff_cold``
     - 107.37
     - 10.67
     - 1.276
     - 0.107
     - 8.92
     - 10.61
     - 7.12
     - -108.34

The JSON holds the same figures for each corner, together with the sizes, the inputs of each equation and whether the width is the PDK's minimum.

Refusals
--------

``tamdac size`` exits with status 2, prints one line and leaves no JSON file in the following cases: an element count other than 8, 16 or 32, an unknown corner given with ``--corner``, a budget that is not a negative number of dBFS, a missing or garbled sweep or driver table, a sweep that does not cover the plate's range, a unit that would exceed rule MIM.g, no width up to the PCell's maximum that settles in time, and a PDK that is not installed under ``PDK_ROOT``. ``tamdac characterise`` refuses an unknown corner, a missing unit-cell schematic and a missing PDK the same way.

Checks
------

``tests/test_sizing.py`` holds the allocation to a hand calculation and the unit to at least 107 fF at ``cap_bcs`` (design review R6). It compares the bound at ``ss_hot`` with the closed-form expression and requires every corner to keep its margin. The prediction must give R C ln(1000) for a constant resistance, and it must follow the slower plate when the two plates settle through 30 kOhm and 3 kOhm, in either direction. Two sets of scaled sweep tables leave the minimum gate just inside and just past the margin, and the tool keeps or widens it. One sweep point (1.65 V at ``tt``, 0.3 um) must agree within 2 % with the inverse of the sum of the two devices' drain conductances at the operating point, and it agrees within 0.4 % (10,150 ohm swept, 10,115 ohm from the conductances). The test also fails when the sizes in ``cells/dac_unit.spice``, in the layout generator or in the settle testbench's feedback capacitor differ from the tool's result.
