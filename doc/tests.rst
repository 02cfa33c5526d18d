Tests
=====

The tests are pytest files in ``tests/``. Run them with ``make test``, which first builds what they compare: the kit sweeps in ``build/sizing/sweeps``, the layouts in ``build/gds``, and the wiring table ``build/wiring/dac32.wiring`` and the lumped netlist ``build/lumped/dac32.spice`` from one fresh extraction of ``dac32``. ``make check`` runs the same target before the layout check and the sign-off.

Workers
-------

``make test`` runs pytest-xdist with one worker for each core that the process may use. Set ``TEST_JOBS`` to run fewer (``make test TEST_JOBS=1`` runs the tests one at a time). Every worker writes its files under its own pytest temporary folder and keeps its own numba and KLayout caches in ``build/cache/tests/<worker>/``, which ``tests/conftest.py`` sets up before any test module is imported. Two workers that share one numba cache can read each other's half-written files, so the caches are never shared.

The tests that share one compiled testbench or one long run are marked with an ``xdist_group``, and ``--dist loadgroup`` sends each group to one worker, so the shared part is built once:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Group
     - Files
     - Shared part
   * - ``arrays``
     - ``test_array_layout.py``, ``test_unit_layout.py``
     - The unit cell and the arrays that ``tamdac compile`` writes
   * - ``encoder_rtl``
     - ``test_encoder_rtl.py``
     - The Verilog testbenches compiled by Icarus Verilog and their runs
   * - ``encoder_loop``
     - ``test_encoder_loop.py``
     - The Verilog encoder's testbench inside the modulator loop and its runs
   * - ``loop_codes``
     - ``test_encoder_split.py``
     - The modulator's codes that ``tamdac encode`` is run on
   * - ``loop_runs``
     - ``test_loop.py``
     - The runs of the behavioural loop
   * - ``weight_samples``
     - ``test_weights.py``
     - The sampled element weights
   * - ``ripple_command``
     - ``test_ripple_transient.py``
     - The run of ``python -m tamdac.ripple_transient``

To run one file while you work on it, call pytest directly, for example ``.venv/bin/python -m pytest -q tests/test_placement.py``. Run ``make`` first, because many tests read the sizes and layouts that it builds.

Generated files
---------------

Some files that the tests read are written by the project and kept in the repository. A test fails when one of them differs from what its generator writes today, so rerun the generator after a change to its sources and commit the result:

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - File
     - Generator
     - Test
   * - ``cells/dac*.placement``, ``cells/dac*.spice``
     - ``make netlist``
     - ``test_placement.py``
   * - ``tests/cases/`` kit sweeps
     - ``make sweeps``
     - ``test_sizing.py`` (Sizing, Kit sweeps)
   * - ``cells/dac32.wiring``
     - ``make wiring``
     - ``test_wiring.py`` (Sizing, Drawn wiring)
   * - ``rtl/tree_encoder_params.vh``
     - ``make rtl-params``
     - ``test_encoder.py``
   * - ``tests/cases/`` encoder case files
     - ``.venv/bin/python tests/encoder_cases.py``
     - ``test_encoder_rtl.py`` (Tree encoder, Verification)

The planted faults in ``tests/faults/`` are patches that a test or signoff applies to a copy of the project. Each one begins by saying that it is a deliberate test bug.
