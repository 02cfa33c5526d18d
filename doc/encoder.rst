Tree encoder
============

The encoder turns the quantizer's code (0 to 32) into the 32 element selection lines ``d[0:31]`` of ``dac32``. It is a tree of 31 switching blocks in five layers, as in the reference paper (An Audio ADC Delta-Sigma Modulator with 100-dB Peak SINAD and 102-dB DR Using a Second-Order Mismatch-Shaping DAC, Section II). Layer 5 is the input block and layer 1 drives the lines. The encoder exists twice, as the Python model ``tamdac/encoder.py`` and as the Verilog ``rtl/tree_encoder.v``, and the two agree on every line in every cycle of the test cases below.

Switching blocks
----------------

A block of layer ``k`` takes an input ``x`` from 0 to 2^k and gives ``(x + s)/2`` on its upper output and ``(x - s)/2`` on its lower output. The switching sequence ``s`` is +1 or -1 for an odd input. For an even input it is 0, or +2 or -2 when ``x`` lies from 2 to 2^k - 2, so the outputs add up to the input and neither exceeds the 2^(k-1) elements it drives. The sign of ``s`` decides which output takes the larger part. For example, code 17 with ``s = +1`` splits into 9 and 8, and 9 with ``s = -1`` splits into 4 and 5. Code 16 with ``s = -2`` splits into 7 and 9.

The reference paper restricts ``s`` to 0 on every even input (An Audio ADC Delta-Sigma Modulator with 100-dB Peak SINAD and 102-dB DR Using a Second-Order Mismatch-Shaping DAC, Section II, restriction (6)). That restriction is sufficient for number conservation, but not necessary, and the product rule below relaxes it. A layer-1 block sees only 0, 1 or 2, so it never takes a step of two.

The blocks are numbered in heap order. Block 0 is the input block, and the upper and lower outputs of block ``b`` feed blocks ``2b + 1`` and ``2b + 2``. The upper output of every block drives the lower-numbered half of its elements, so the upper output of block 0 drives ``d[0:15]`` and the layer-1 block 15 drives ``d[0]`` and ``d[1]``.

Sequence generators
-------------------

Each block has its own generator, and every block of a tree uses the same one. The model offers these, chosen with ``generator=``:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Generator
     - Rule
   * - ``second``
     - The product rule below. The Verilog implements this one only.
   * - ``first``
     - Alternates on odd inputs, starting with +1 after reset, so the running sum of ``s`` stays 0 or 1.
   * - ``fixed``
     - Always +1 on odd inputs, which gives one fixed element pattern for each code.
   * - ``reversal``
     - The former product rule, which is ``second`` without ``u3``. Every layer follows the rule of layers 2 to 5.
   * - ``step_back``
     - ``reversal`` with ``s = 0`` on every even input and with ``u2`` saturated at 63. It was the product rule before ``reversal``.
   * - ``weighted``
     - Drives ``u2 + 2 u1`` toward zero on odd inputs, with ``u1`` within -2 to +2.
   * - ``double_step``
     - Drives ``u2 + 3 u1`` toward zero, with ``u1`` within -2 to +2, and takes steps of two on even inputs when ``u2 + 3 u1`` is beyond 6.
   * - ``dither``, ``reversal_dither``
     - ``step_back`` and ``reversal`` with ties taken from a 7-bit LFSR in each block (x^7 + x^6 + 1, XNOR feedback, so the cleared register is a valid state).

``thermometer()`` gives fixed thermometer order (element ``k`` on when ``k`` is below the code), which is not a tree sequence and serves as the reference of no shaping. The Encoder study compares every generator in the behavioural loop.

Product rule
------------

Every block keeps ``u1``, ``u2`` and ``tie``, and the 16 blocks of layer 1 also keep ``u3``. The synchronous reset clears them all.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 8 52

   * - Register
     - Blocks
     - Range
     - Bits
     - Meaning
   * - ``u1``
     - All 31
     - -1 to +1
     - 2
     - Running sum of ``s``
   * - ``u2``
     - All 31
     - -31 to +31
     - 6
     - Running sum of ``u1``, saturated
   * - ``u3``
     - Layer 1
     - -63 to +63
     - 7
     - Running sum of ``u2``, saturated
   * - ``tie``
     - All 31
     - 0 or 1
     - 1
     - Sign of the next tie, 0 for +1

On an odd input, a block whose ``u1`` is not zero takes ``s = -u1`` and so brings ``u1`` back to zero. A block whose ``u1`` is zero takes the sign that brings ``u2`` toward zero, or ``u3 + 7 u2`` in a layer-1 block (the weight is ``U2_WEIGHT``). When that value is zero, the block takes the sign given by ``tie`` and then inverts ``tie``.

On an even input from 2 to 2^k - 2, a block whose ``u1 * u2`` is 2 or more (``REVERSAL_THRESHOLD``) takes ``s = -2 u1``. That reverses ``u1``, which was driving ``u2`` away from zero, and the outputs become ``x/2 - u1`` and ``x/2 + u1``. Every other even input gives ``s = 0``.

After ``s`` is chosen, ``u1`` becomes ``u1 + s`` and ``u2`` becomes ``u2 + u1``, limited to the range in the table. A layer-1 block then adds the new ``u2`` to ``u3``, again limited to its range. ``u1`` needs no limit of its own, because both steps keep it within one of zero.

Without the reversal, an even input forces ``s`` to 0 and ``u2`` moves by ``u1`` in every cycle (design review R8). The reversal turns ``u2`` round wherever the input leaves room, so code 17 followed by 100,000 cycles of code 16 keeps ``u2`` within plus or minus 2. Inputs of 0 and 2^k leave no room, and neither does any even input of a layer-1 block, so ``u2`` and ``u3`` still saturate there. Code 1 followed by 100,000 cycles of code 0 would take ``u2`` of the input block to 100,001, and the limit stops it at 31. The limits, the weight and the threshold are set once, in ``tamdac/encoder.py``, and ``make rtl-params`` writes them with the register and adder widths into ``rtl/tree_encoder_params.vh``, which the Verilog includes. Run it whenever you change one of them. A test fails when the committed file differs from what the model writes.

While ``u2`` is not saturated, ``s`` is the second difference of ``u2`` and the spectrum of ``s`` rises at 40 dB/dec at low frequencies. The slope measured on the input block over 2^18 random codes is 40.4 dB/dec for the product rule and 19.9 dB/dec for the first-order generator (``tests/test_encoder.py``). On eight repetitions of the ``idle_sine`` case below, ``u2`` stays within plus or minus 10, so the double sum of ``s`` follows it. ``u3`` reaches its limit in that case and in ``random`` and ``loop``, so the triple sum of ``s`` in layer 1 does not always follow ``u3``.

The Encoder study ran every generator in the behavioural loop at -6 dBFS and 976.6 Hz over 40 mismatch samples of 0.079 % per element. The product rule is 23.9 dB below first order on the worst sample (median 27.6 dB) and 78.3 dB below fixed thermometer order, with slopes of 38.9 dB/dec or more, so it meets the goal of 20 dB below first order on every sample. The former rule ``reversal`` reached 16.5 dB on its worst sample. Most of its in-band error came from the layer-1 blocks, whose even inputs never allow a step of two, and that is why layer 1 has the third integrator. Near full scale (-1 dBFS) no rule gains much on first order, and the worst sample of the product rule lies 2.1 dB above it. The Encoder study gives the figures of every generator and the reasons for the choice.

Verilog
-------

``rtl/tree_encoder.v`` holds ``switching_block`` and the top module ``tree_encoder``. The parameter ``LAYERS`` (3, 4 or 5) gives a tree for 8, 16 or 32 lines. A block instantiated with ``LAYER`` 1 contains the ``u3`` register and steers ``u3 + U2_WEIGHT * u2``, and the other blocks contain no ``u3``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - Rises with ``phi1``. The state registers take their next value on this edge.
   * - ``rst``
     - input
     - Synchronous reset, active high
   * - ``code[LAYERS:0]``
     - input
     - Quantizer code, held for the clock period
   * - ``d[2^LAYERS-1:0]``
     - output
     - Element selection lines, combinational in ``code`` and the state registers

The lines follow the code without a register, as the block description requires (dac32 feedback DAC, Timing of the selection lines). A code above 2^LAYERS is outside the encoder's range, and the Verilog does not check for it.

``make synth`` maps the encoder onto the PDK's ``sg13g2_stdcell`` library with Yosys (``rtl/tree_encoder_synth.tcl``, typical 1.2 V library) and writes the statistics to ``build/synth/tree_encoder.stat``. Its run on 2026-12-20 with Yosys 0.69 gave these figures for the product rule:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Cells
     - Area (um2)
   * - Flip-flops (``sg13g2_dfrbpq_1``)
     - 391
     - 19,155
   * - Logic
     - 4,946
     - 49,210
   * - Total
     - 5,337
     - 68,365

The 391 flip-flops are the 9 state bits of each of the 31 blocks and the 7 bits of ``u3`` in each of the 16 layer-1 blocks. A test fails when the synthesised count differs from the widths that the limits give. The counts are standard cells only, and the statistics also list 31 ``$scopeinfo`` entries that are not cells. The standard cells run from the 1.2 V core supply, so the 32 lines need level shifters to the 3.3 V ``vdrv`` domain of the DAC. The library contains none, and they are not part of the encoder.

Command line
------------

``tamdac encode`` reads codes from a file, or from standard input when no file is given, and writes one row for each code with ``d[0]`` to ``d[31]`` from left to right. Codes are separated by white space, and ``#`` starts a comment. The encoder starts from reset.

::

   $ echo "2 17" | tamdac encode
   10000000000000001000000000000000
   01101010111010100110101010101010

``--elements 8`` or ``16`` selects a smaller tree, and ``--generator`` selects any generator of the table above. A code outside the range, a word that is not an integer, an empty input or a missing file stops the command with exit status 2 and no output.

Verification
------------

``tests/test_encoder.py`` checks the model. Number conservation, the output bounds and the parity rule are checked for every block in every cycle, on every code from 0 to 32 and on 100,000 random codes, for each generator. For ``second``, ``reversal``, ``reversal_dither`` and ``double_step`` the parity rule allows steps of two on even inputs, and for the others it requires ``s = 0`` there. Other cases cover the paper's worked branch (codes 2 and 17 from reset), the rule cycle by cycle with the reversal on both sides of its threshold, the layer-1 rule (the sign from ``u3 + 7 u2`` on both sides of zero and at a tie, ``u3`` at and just past its limit, ``u3`` held at zero above layer 1), a code sequence on which ``second`` and ``reversal`` differ in one layer-1 block only, the saturation cases below, the spectra of ``s`` against the (1 - z^-1) and (1 - z^-1)^2 shapes, the compiled loop against the same loop in plain Python, and the refusals.

``tests/test_encoder_rtl.py`` runs the Verilog in Icarus Verilog on the run-length case files in ``tests/cases/``, which ``tests/encoder_cases.py`` writes from the model and a test keeps current. Every line is compared with the model in every cycle. The largest states are those of the model over all blocks:

.. list-table::
   :header-rows: 1
   :widths: 16 48 12 8 8 8

   * - Case
     - Codes
     - Cycles
     - ``|u1|``
     - ``|u2|``
     - ``|u3|``
   * - ``random``
     - Random codes, 0 to 32
     - 10,000
     - 1
     - 21
     - 63
   * - ``idle``
     - Code 17 once, then code 16
     - 100,001
     - 1
     - 2
     - 7
   * - ``sparse``
     - Code 16 with one code 17 every 1,000 cycles
     - 100,000
     - 1
     - 3
     - 10
   * - ``saturation``
     - One branch driven into saturation and back over gaps of 8 to 57 cycles, which lie on both sides of the limit
     - 6,875
     - 1
     - 31
     - 63
   * - ``u3_saturation``
     - Codes 0, 16 and 32 that saturate ``u2`` and ``u3`` of every layer-1 block on either side and bring them back, with waits of 44 to 63 cycles before an odd input
     - 6,021
     - 1
     - 31
     - 63
   * - ``idle_sine``
     - Code 16 for 10,000 cycles, then the modulator's codes of a -6 dBFS sine at 976.6 Hz
     - 42,768
     - 1
     - 8
     - 63
   * - ``loop``
     - The modulator's codes of a -1 dBFS sine at 15 kHz
     - 16,384
     - 1
     - 28
     - 63
   * - ``random8``
     - Random codes for the 8-line tree
     - 2,000
     - 1
     - 18
     - 63
   * - ``random16``
     - Random codes for the 16-line tree
     - 2,000
     - 1
     - 20
     - 63

The modulator is the second-order loop of ``tamdac/loop.py`` with an ideal DAC. The gaps of ``saturation`` follow ``U2_LIMIT`` (from ``U2_LIMIT - 23`` to ``U2_LIMIT + 26``), so the case file changes when the limit does.

In ``u3_saturation`` the blocks above layer 1 see only even inputs and stay at rest, so every layer-1 block sees 0, 1 or 2 directly. Each round saturates ``u2`` and ``u3``, turns ``u1`` round, stops ``u2`` one step past zero and then waits before the odd input that reads ``u3 + 7 u2``. That value is zero after a wait of ``U3_LIMIT - U2_WEIGHT - 2`` (54) cycles, and the waits lie on both sides of it, so a ``u3`` that saturates one step early changes the sign chosen at the tie. The case file changes when ``U2_LIMIT``, ``U3_LIMIT`` or ``U2_WEIGHT`` does.

Three deliberate bugs in ``tests/faults/`` are applied to a copy of ``rtl/`` and must make the comparison fail:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Patch
     - Bug
     - First difference (run of 2026-12-20)
   * - ``swapped_block.patch``
     - Swaps the outputs of one layer-3 block, which keeps the number of selected elements
     - Cycle 0 of ``random``
   * - ``u2_limit.patch``
     - Saturates ``u2`` one step early on the positive side
     - Cycle 2,715 of ``saturation``
   * - ``u3_limit.patch``
     - Saturates ``u3`` one step early on the positive side
     - Cycle 3,061 of ``u3_saturation``
