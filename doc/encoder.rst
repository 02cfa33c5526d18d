Tree encoder
============

The encoder turns the quantizer's code (0 to 32) into the 32 element selection lines ``d[0:31]`` of ``dac32``. It is a tree of 31 switching blocks in five layers, as in the reference paper (An Audio ADC Delta-Sigma Modulator with 100-dB Peak SINAD and 102-dB DR Using a Second-Order Mismatch-Shaping DAC, Section II). Layer 5 is the input block and layer 1 drives the lines. The encoder exists twice, as the Python model ``tamdac/encoder.py`` and as the Verilog ``rtl/tree_encoder.v``, and the two agree on every line in every cycle of the test cases below.

Switching blocks
----------------

A block of layer ``k`` takes an input ``x`` from 0 to 2^k and gives ``(x + s)/2`` on its upper output and ``(x - s)/2`` on its lower output. Every block keeps the parity restriction of the reference paper (Section II, restriction (6)): the switching sequence ``s`` is 0 for an even input, which is split equally, and +1 or -1 for an odd input, which is split unequally by one. The outputs then add up to the input and neither exceeds the 2^(k-1) elements it drives. The sign of ``s`` decides which output takes the larger part. For example, code 17 with ``s = +1`` splits into 9 and 8, and 9 with ``s = -1`` splits into 4 and 5.

The blocks are numbered in heap order. Block 0 is the input block, and the upper and lower outputs of block ``b`` feed blocks ``2b + 1`` and ``2b + 2``. The upper output of every block drives the lower-numbered half of its elements, so the upper output of block 0 drives ``d[0:15]`` and the layer-1 block 15 drives ``d[0]`` and ``d[1]``.

Sequence generators
-------------------

Each block has its own generator, and every block of a tree uses the same one. ``tamdac encode --generator`` and ``TreeEncoder(generator=...)`` offer these, and every one of them keeps the parity restriction:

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
   * - ``step_back``
     - ``second`` without the needs of the children, so the sign at ``u1 = 0`` follows ``u2`` alone. It was the product rule before ``second``.
   * - ``handoff``
     - ``step_back``, except that a block at ``u1 = 0`` with ``u2`` within -6 to +6 gives the odd share to the child with the larger ``u1 * u2`` when the two differ.
   * - ``third``
     - ``step_back``, and each layer-1 block also keeps ``u3``, the sum of ``u2``, and drives ``u3 + 7 u2`` toward zero.
   * - ``dither``
     - ``step_back`` with ties taken from a 7-bit LFSR in each block (x^7 + x^6 + 1, XNOR feedback, so the cleared register is a valid state).
   * - ``weighted``
     - Drives ``u2 + 2 u1`` toward zero on odd inputs, with ``u1`` within -2 to +2.

The encoder study also runs four relaxed generators, ``reversal``, ``reversal_dither``, ``double_step`` and ``reversal_third``, which take ``s = +2`` or ``-2`` on some even inputs from 2 to 2^k - 2 and therefore break the parity restriction. ``reversal_third`` is the product rule of the first build. They are findings of the study, so ``TreeEncoder`` refuses them unless it is given ``relaxed=True``, and ``tamdac encode`` and the loop bench never run them.

``thermometer()`` gives fixed thermometer order (element ``k`` on when ``k`` is below the code), which is not a tree sequence and serves as the reference of no shaping.

Product rule
------------

Every block keeps ``u1``, the running sum of ``s``, ``u2``, the running sum of ``u1``, and ``tie``. The synchronous reset clears them all.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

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
     - Running sum of ``u1``, saturated at ``U2_LIMIT``
   * - ``tie``
     - 0 or 1
     - 1
     - Sign of the next tie, 0 for +1

On an even input the block takes ``s = 0``. On an odd input, a block whose ``u1`` is not zero takes ``s = -u1`` and so brings ``u1`` back to zero. A block whose ``u1`` is zero chooses the sign, and that choice also decides which child takes the odd share: with ``s = +1`` the upper child receives ``(x + 1)/2``, which is odd when bit 1 of ``x`` is 0, and otherwise the lower child receives the odd share.

The sign weighs the block's own ``u2`` against the needs of its two children. A child's need is its ``u1 * u2``, which is positive while its ``u1`` drives its ``u2`` away from zero and negative while it brings ``u2`` back. A child whose ``u1`` is zero passes up half of the larger positive need of its own children (rounded down), or 0 when neither is positive, and a layer-1 block at ``u1 = 0`` has a need of 0. The block takes the sign that drives

.. math::

   \mathrm{drive} = 2\,u_2 - 3\,(n_+ - n_-)

toward zero, where ``n+`` is the need of the child that would take the odd share with ``s = +1`` and ``n-`` that of the other child (the weights are ``U2_WEIGHT`` and ``NEED_WEIGHT``). When the drive is zero, the block takes the sign given by ``tie`` and then inverts ``tie``. The needs are those of the states at the start of the period, so the decision needs no value that the same period computes below the block.

After ``s`` is chosen, ``u1`` becomes ``u1 + s`` and ``u2`` becomes ``u2 + u1``, limited to -63 to +63. ``u1`` needs no limit of its own, because the step back keeps it within one of zero.

Under the parity restriction an even input cannot turn ``u1``, so ``u2`` moves by ``u1`` on every even input of a block whose ``u1`` is not zero (design review R8). The needs let a parent send the next odd input to the child that is drifting, which is what keeps ``u2`` in range on the modulator's own codes. Code 17 followed by 100,000 cycles of code 16 still saturates ``u2`` of the input block at 63, because code 16 gives every block above layer 1 an even input. The limits and the weights are set once, in ``tamdac/encoder.py``, and ``make rtl-params`` writes them with the register and adder widths into ``rtl/tree_encoder_params.vh``, which the Verilog includes. Run it whenever you change one of them. A test fails when the committed file differs from what the model writes.

The Encoder study chose this rule among the parity-keeping rules by the least slope of the DAC error spectrum over the 500 mismatch samples of ``make mc500``, and then by its in-band error against first order. The study's run on 2026-12-21 (``doc/encoder_study.md``) gave these figures at -6 dBFS and 976.6 Hz. The product rule's least slope is 35.1 dB/dec over the 500 samples, 5.1 dB/dec above the row ``shaping_order``, and the least slope of every run of 40 consecutive seeds lies from 35.1 to 37.0 dB/dec. The former rule ``step_back`` reached 29.8 dB/dec, with 37 samples under 33 dB/dec, and ``handoff``, which gives the odd share to the needier child without weighing it against its own ``u2``, reached 33.6 dB/dec. In band the product rule lies 5.9 dB below first order at the median and 1.2 dB above it at the least sample. ``step_back`` lies 1.0 dB below first order at the median and 6.9 dB above it at the least sample. Under the parity restriction no rule comes near the relaxed rules, which lie 12.0 to 21.5 dB below first order at their least samples. The former product ``reversal_third`` gives the 21.5 dB, and the study names that as what breaking the restriction would gain. At -20 dBFS and -60 dBFS the product rule keeps its least slope at 35.2 and 31.9 dB/dec, where ``step_back`` falls to 32.0 and 25.9 dB/dec.

Verilog
-------

``rtl/tree_encoder.v`` holds ``switching_block`` and the top module ``tree_encoder``. The parameter ``LAYERS`` (3, 4 or 5) gives a tree for 8, 16 or 32 lines. Each block offers its need to its parent on a port ``need``, which the top module wires up the tree, and the layer-1 blocks see needs of 0 from below.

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

The product rule's constants and the register widths are in ``rtl/tree_encoder_params.vh``, which ``make rtl-params`` writes from the model in ``tamdac/encoder.py``. ``tests/test_encoder.py`` fails when the header differs from what the model gives, so rerun the target after you change a limit or a weight of the model.

The lines follow the code without a register, as the block description requires (dac32 feedback DAC, Timing of the selection lines). A code above 2^LAYERS is outside the encoder's range, and the Verilog does not check for it.

``make synth`` maps the encoder onto the PDK's ``sg13g2_stdcell`` library with Yosys (``rtl/tree_encoder_synth.tcl``, typical 1.2 V library) and writes the statistics to ``build/synth/tree_encoder.stat``. Its run on 2026-12-21 with Yosys 0.69 gave these figures for the product rule:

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
     - 5,692
     - 56,743
   * - Total
     - 6,002
     - 71,929

The 310 flip-flops are the 10 state bits of each of the 31 blocks. A test fails when the synthesised count differs from the widths that the limits give. The counts are standard cells only, and the statistics also list 31 ``$scopeinfo`` entries that are not cells. The same script on a copy with ``NEED_WEIGHT`` set to 0, which is ``step_back`` with the product's limits, gave 2,723 cells and 39,482 um2, so the needs cost about 3,300 cells. The standard cells run from the 1.2 V core supply, so the 32 lines need level shifters to the 3.3 V ``vdrv`` domain of the DAC. The library contains none, and they are not part of the encoder.

Command line
------------

``tamdac encode`` reads codes from a file, or from standard input when no file is given, and writes one row for each code with ``d[0]`` to ``d[31]`` from left to right. Codes are separated by white space, and ``#`` starts a comment. The encoder starts from reset.

::

   $ echo "2 17" | tamdac encode
   10000000000000001000000000000000
   01101010111010100110101010101010

``--elements 8`` or ``16`` selects a smaller tree, and ``--generator`` selects any generator of the first table above. A code outside the range, a word that is not an integer, a relaxed generator, an empty input or a missing file stops the command with exit status 2 and no output.

Verification
------------

``tests/test_encoder.py`` checks the model. Number conservation, the output bounds and the parity restriction are checked for every block in every cycle, on every code from 0 to 32 and on 100,000 random codes, for each generator. For the relaxed generators the check allows steps of two on even inputs, and for every other generator it requires ``s = 0`` there. Other cases cover the paper's worked branch (codes 2 and 17 from reset), the product rule cycle by cycle (the step back, the needs of both children in both orders on either side of a zero drive, the need passed up by a child at rest, the tie, even inputs that hold ``u1``), the relaxed reversal, the layer-1 third integrator of ``third``, the saturation cases below, the spectra of ``s`` against the (1 - z^-1) and (1 - z^-1)^2 shapes, the compiled loop against the same loop in plain Python, and the refusals. Every rule, the study's included, is run on six of the case files below, and its largest ``|u1|``, ``|u2|`` and ``|u3|`` over all of them must equal that rule's own limits (``saturation`` drives each state to its limit), so a state that passes its limit fails. A single code given as a number, a numpy integer or a zero-dimensional array must give one row of lines.

``tests/test_encoder_split.py`` runs ``tamdac encode`` as a user would, on 81,920 codes of the modulator of ``tamdac/loop.py`` (a -6 dBFS sine followed by a -1 dBFS stretch that reaches codes 0 and 32) and on random codes for the 8- and 16-line trees. It checks every block's split from the sums of the output lines alone: the two halves add up to the block's input, stay within their bounds, split every even input equally and every odd input by one. The deliberate bug ``tests/faults/even_step.patch``, applied to a copy of the package, gives block 5 a step of two on its even inputs from 2 to 6, and the same check must find those splits.

``tests/test_encoder_rtl.py`` runs the Verilog in Icarus Verilog on the run-length case files in ``tests/cases/``, which ``tests/encoder_cases.py`` writes from the model and a test keeps current. Every line is compared with the model in every cycle. The largest states are those of the model over all blocks:

.. list-table::
   :header-rows: 1
   :widths: 16 56 12 8 8

   * - Case
     - Codes
     - Cycles
     - ``|u1|``
     - ``|u2|``
   * - ``random``
     - Random codes, 0 to 32
     - 10,000
     - 1
     - 12
   * - ``idle``
     - Code 17 once, then code 16
     - 100,001
     - 1
     - 63
   * - ``sparse``
     - Code 16 with one code 17 every 1,000 cycles
     - 100,000
     - 1
     - 63
   * - ``saturation``
     - The input block's branch and then every layer-1 block driven into saturation and back, over gaps of 40 to 89 cycles, which lie on both sides of the limit
     - 16,950
     - 1
     - 63
   * - ``idle_sine``
     - Code 16 for 10,000 cycles, then the modulator's codes of a -6 dBFS sine at 976.6 Hz
     - 42,768
     - 1
     - 37
   * - ``loop``
     - The modulator's codes of a -1 dBFS sine at 15 kHz
     - 16,384
     - 1
     - 17
   * - ``random8``
     - Random codes for the 8-line tree
     - 2,000
     - 1
     - 15
   * - ``random16``
     - Random codes for the 16-line tree
     - 2,000
     - 1
     - 11

The modulator is the second-order loop of ``tamdac/loop.py`` with an ideal DAC. The gaps of ``saturation`` follow ``U2_LIMIT`` (from ``U2_LIMIT - 23`` to ``U2_LIMIT + 26``), so the case file changes when the limit does. Its layer-1 rounds use codes 16 and 0, which leave every block above layer 1 at rest, so the sign of each layer-1 block follows its ``u2`` alone and a limit one step off changes it.

Three deliberate bugs in ``tests/faults/`` are applied to a copy of ``rtl/`` and must make the comparison fail:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Patch
     - Bug
     - First difference (run of 2026-12-21)
   * - ``swapped_block.patch``
     - Swaps the outputs of one layer-3 block, which keeps the number of selected elements
     - Cycle 0 of ``random``
   * - ``u2_limit.patch``
     - Saturates ``u2`` one step early on the positive side
     - Cycle 5,524 of ``saturation``
   * - ``wrong_share.patch``
     - Inverts the test of bit 1 of ``x``, so a block weighs the wrong child's need
     - Cycle 2 of ``random``

``tests/test_encoder_loop.py`` runs the Verilog encoder inside the second-order 33-level loop (``tests/tree_encoder_loop_tb.v``), in ``real`` arithmetic and under the timing rule for ``d``: the code is captured at the rising edge of the clock, and the DAC sums the weights of the lines that ``d`` selects in the second half of the same period. The 32 element weights have a spread of 1 %, so the codes depend on which elements are selected. The testbench reads the weights and the stimulus as the bits of each double, and its codes must equal those of the Python loop in every period: 16,384 periods of a -6 dBFS sine at 976.6 Hz and 4,096 periods of a -1.9 dBFS sine near 12 kHz. The deliberate bug ``tests/faults/registered_lines.patch`` puts one register between the layer-1 blocks and ``d``. The codes of that copy first differ at period 1 and then sit at codes 0 and 32 in 1,008 of 1,024 periods, as the block description's analysis of an added cycle predicts.
