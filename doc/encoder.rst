Tree encoder
============

The encoder turns the quantizer's code (0 to 32) into the 32 element selection lines ``d[0:31]`` of ``dac32``. It is a tree of 31 switching blocks in five layers, as in the reference paper (An Audio ADC Delta-Sigma Modulator with 100-dB Peak SINAD and 102-dB DR Using a Second-Order Mismatch-Shaping DAC, Section II). Layer 5 is the input block and layer 1 drives the lines. The encoder exists twice, as the Python model ``tamdac/encoder.py`` and as the Verilog ``rtl/tree_encoder.v``, and the two agree on every line in every cycle of the test cases below.

Switching blocks
----------------

A block of layer ``k`` takes an input ``x`` from 0 to 2^k and gives ``(x + s)/2`` on its upper output and ``(x - s)/2`` on its lower output. The switching sequence ``s`` is 0 for an even input and +1 or -1 for an odd one, so the outputs add up to the input and neither exceeds the 2^(k-1) elements it drives. The sign of ``s`` decides which output takes the larger half. For example, code 17 with ``s = +1`` splits into 9 and 8, and 9 with ``s = -1`` splits into 4 and 5.

The blocks are numbered in heap order. Block 0 is the input block, and the upper and lower outputs of block ``b`` feed blocks ``2b + 1`` and ``2b + 2``. The upper output of every block drives the lower-numbered half of its elements, so the upper output of block 0 drives ``d[0:15]`` and the layer-1 block 15 drives ``d[0]`` and ``d[1]``.

Sequence generators
-------------------

Each block has its own generator. The model offers three, chosen with ``generator=``:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Generator
     - Sign of ``s`` on an odd input
   * - ``second``
     - The product's second-order rule below. The Verilog implements this one only.
   * - ``first``
     - Alternates, starting with +1 after reset, so the running sum of ``s`` stays 0 or 1.
   * - ``fixed``
     - Always +1, which gives one fixed element pattern for each code.

``thermometer()`` gives fixed thermometer order (element ``k`` on when ``k`` is below the code), which is not a tree sequence and serves as the reference of no shaping.

Second-order rule
-----------------

Every block keeps three registers, which the synchronous reset clears:

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 58

   * - Register
     - Range
     - Bits
     - Meaning
   * - ``u1``
     - -1 to +1
     - 2
     - Running sum of ``s``
   * - ``u2``
     - -63 to +63
     - 7
     - Running sum of ``u1``, saturated
   * - ``tie``
     - 0 or 1
     - 1
     - Sign of the next tie, 0 for +1

On an odd input, a block whose ``u1`` is not zero takes ``s = -u1`` and so brings ``u1`` back to zero. A block whose ``u1`` is zero takes the sign that drives ``u2`` toward zero, and when ``u2`` is also zero it takes the sign given by ``tie`` and then inverts ``tie``. After ``s`` is chosen, ``u1`` becomes ``u1 + s`` and ``u2`` becomes ``u2 + u1``, limited to plus or minus 63. ``u1`` never needs a limit, because the rule itself keeps it within one step of zero.

The saturation of ``u2`` is needed because an even input forces ``s`` to 0, and ``u2`` then moves by ``u1`` in every cycle (design review R8). Without the limit, code 17 followed by 100,000 cycles of code 16 would take ``u2`` of the input block to 100,001. With it, ``u2`` stops at 63. The limits are set once, in ``tamdac/encoder.py``, and ``make rtl-params`` writes them with the register widths into ``rtl/tree_encoder_params.vh``, which the Verilog includes. A test fails when the committed file differs from what the model writes.

While ``u2`` is not saturated, ``s`` is the second difference of ``u2`` and the spectrum of ``s`` rises at 40 dB/dec at low frequencies. The slope measured on 2^18 random codes is 38.6 dB/dec for the second-order rule and 19.9 dB/dec for the first-order generator (``tests/test_encoder.py``). On a -6 dBFS sine at 976.6 Hz, some blocks see even inputs for long stretches and ``u2`` saturates, so the double sum of ``s`` no longer follows ``u2``. That case is a listed miss, and the second-order rule will be chosen again by the encoder study, against the first-order generator in the behavioural loop.

Verilog
-------

``rtl/tree_encoder.v`` holds ``switching_block`` and the top module ``tree_encoder``. The parameter ``LAYERS`` (3, 4 or 5) gives a tree for 8, 16 or 32 lines.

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

``make synth`` maps the encoder onto the PDK's ``sg13g2_stdcell`` library with Yosys (``rtl/tree_encoder_synth.tcl``, typical 1.2 V library) and writes the statistics to ``build/synth/tree_encoder.stat``. Its run on 2026-12-20 with Yosys 0.69 gave these figures:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Cells
     - Area (um2)
   * - Flip-flops (``sg13g2_dfrbpq_1``)
     - 310
     - 15,187
   * - Logic
     - 2,502
     - 25,072
   * - Total
     - 2,812
     - 40,259

The 310 flip-flops are the 10 state bits of each of the 31 blocks, and a test fails when the synthesised count differs from the widths that the limits give. The standard cells run from the 1.2 V core supply, so the 32 lines need level shifters to the 3.3 V ``vdrv`` domain of the DAC. The library contains none, and they are not part of the encoder.

Command line
------------

``tamdac encode`` reads codes from a file, or from standard input when no file is given, and writes one row for each code with ``d[0]`` to ``d[31]`` from left to right. Codes are separated by white space, and ``#`` starts a comment. The encoder starts from reset.

::

   $ echo "2 17" | tamdac encode
   10000000000000001000000000000000
   01101010111010100110101010101010

``--elements 8`` or ``16`` selects a smaller tree, and ``--generator first`` or ``fixed`` selects another generator. A code outside the range, a word that is not an integer, an empty input or a missing file stops the command with exit status 2 and no output.

Verification
------------

``tests/test_encoder.py`` checks the model. Number conservation, the output bounds and the parity rule are checked for every block in every cycle, on every code from 0 to 32 and on 100,000 random codes, for each generator. Other cases cover the paper's worked branch (codes 2 and 17 from reset), the rule cycle by cycle, the saturation cases below, the spectra of ``s`` against the (1 - z^-1) and (1 - z^-1)^2 shapes, the compiled loop against the same loop in plain Python, and the refusals.

``tests/test_encoder_rtl.py`` runs the Verilog in Icarus Verilog on the run-length case files in ``tests/cases/``, which ``tests/encoder_cases.py`` writes from the model and a test keeps current. Every line is compared with the model in every cycle:

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Case
     - Codes
     - Cycles
     - Largest ``|u2|``
   * - ``random``
     - Random codes, 0 to 32
     - 10,000
     - 18
   * - ``idle``
     - Code 17 once, then code 16
     - 100,001
     - 63
   * - ``sparse``
     - Code 16 with one code 17 every 1,000 cycles
     - 100,000
     - 63
   * - ``saturation``
     - One branch driven into saturation and back over gaps of 40 to 89 cycles
     - 8,475
     - 63
   * - ``idle_sine``
     - Code 16 for 10,000 cycles, then the modulator's codes of a -6 dBFS sine at 976.6 Hz
     - 42,768
     - 63
   * - ``loop``
     - The modulator's codes of a -1 dBFS sine at 15 kHz
     - 16,384
     - 21
   * - ``random8``, ``random16``
     - Random codes for the 8- and 16-line trees
     - 2,000 each
     -

``|u1|`` reaches 1 in every case. The modulator is the second-order loop of ``tamdac/loop.py`` with an ideal DAC.

Two deliberate bugs in ``tests/faults/`` are applied to a copy of ``rtl/`` and must make the comparison fail. ``swapped_block.patch`` swaps the outputs of one layer-3 block, which keeps the number of selected elements, and ``u2_limit.patch`` saturates ``u2`` one step early. In the run of 2026-12-20 the first differed in cycle 0 of ``random`` and the second in cycle 3,419 of ``saturation``.
