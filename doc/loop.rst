Behavioural loop
================

The behavioural loop holds the encoder to the specification's rows ``inband`` and ``shaping_order`` and to the project row ``inband_margin``. It is the second-order 33-level modulator of the reference paper (An Audio ADC Delta-Sigma Modulator with 100-dB Peak SINAD and 102-dB DR Using a Second-Order Mismatch-Shaping DAC, Section II and Fig. 1), written as two delaying integrators with feedback to both, so that the noise transfer function is (1 - z^-1)^2 and the signal transfer function is z^-2. The quantizer's code goes through the tree encoder, and the DAC output is the sum of the selected element weights. That output is fed back to both integrators, so the element mismatch enters the loop at the first integrator, as it does in the circuit.

Element weights
---------------

The weights are scaled to a mean of one before the loop runs. The DAC then spans -1 to +1, and a full-scale input means the sample's own full scale. The DAC error of every period is the departure of the selected weights from the straight line through the DAC's levels at code 0 and code 32, which every element order shares:

.. math::

   e[n] = \sum_k (w_k - 1)\, d_k[n]

A common gain or offset of the array is therefore no part of the error. Measured against the nominal element instead, a sample's gain error of 18 to 269 ppm put a tone near -82 dBFS in band and hid the shaping (design review R5). A test scales every weight by 1 % and requires the same figures to within 1e-6 dB.

Figures
-------

Every loop run uses a coherent sine of 25 periods in 2^17 clock periods (976.6 Hz) at -6 dBFS. The loop is run three times on the same weights, with the second-order encoder, with the first-order encoder and in fixed thermometer order (element ``k`` on when ``k`` is below the code). The DAC error of each run is analysed with Welch's method (Hann window, segments of 2^14 periods, half overlap).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``inband_gain_db``
     - Error power of thermometer order over that of the second-order encoder, each summed from the first bin to 20 kHz, in dB. The row ``inband`` requires at least 30 dB.
   * - ``shaping_slope_db_dec``
     - Least-squares slope of the second-order run's spectrum in dB against log frequency, from 2 kHz to 20 kHz. The row ``shaping_order`` requires at least 30 dB/dec.
   * - ``first_order_gain_db``, ``first_order_slope_db_dec``
     - The same figures for the first-order encoder
   * - ``below_first_order_db``
     - Error power of the first-order run over that of the second-order run, in dB. The project row ``inband_margin`` requires a mean of at least 3 dB over the 40 samples.
   * - ``u1_peak``, ``u2_peak``
     - Largest ``|u1|`` and ``|u2|`` of any block in the second-order run

A first-order encoder clears the 30 dB row by more than 15 dB at this oversampling ratio of 128 (design review R4), so in the specification only the slope tells the two encoders apart. The project row ``inband_margin`` in ``signoff/dac32.toml`` tells them apart in band: it holds the mean of ``below_first_order_db`` over the 40 samples of CI at 3 dB or more (``statistic = "mean"``). It tightens what the specification asks and replaces or eases no locked row.

The inner loop is compiled with numba. The compiled loop and the same function run as plain Python give equal codes and errors, bit for bit, on a run of 2^14 periods (``tests/test_loop.py``). The compiled loop is kept in numba's cache (``NUMBA_CACHE_DIR``, which CI sets to ``build/cache/numba``). The loop's kernel is defined in ``tamdac/encoder.py`` beside the tree step it inlines, because numba renews a cached function only when the file that defines it changes. ``python -m tamdac.loop`` prints the time of one run of 2^17 periods for each encoder. On one core of an Intel Xeon at 2.0 GHz on 2026-12-21 the best of five runs took 197 ms with the second-order encoder, 101 ms with the first-order encoder and 11 ms in thermometer order, without the spectrum.

Loop bench
----------

The bench ``loop`` in ``signoff/dac32.toml`` is a command that signoff runs once for each mismatch sample, at the typical corner (40 samples, seeds 1 to 40). It runs ``python -m tamdac.measure loop``, which does the following:

#. It reads every ``cap_cmim`` of ``dac32`` from ``$SIGNOFF_NETLIST``, with its element (the ``d[k]`` port of its cell) and its side (the bus its top plate is on).
#. It writes a small ngspice deck that includes ``$SIGNOFF_HEADER`` (the sample's mismatch models and seed) and puts a copy of each capacitor, with its drawn size, on its own AC source. Each capacitance is the AC current at 1 MHz over 2 pi f. The weight of element ``k`` is the sum of its positive and negative capacitors.
#. It runs the three loops and prints the figures above.

The bench stops with a message and a non-zero exit when a capacitor is missing or doubled, the netlist cannot be read, ngspice fails, or an output is missing. The weights are written to ``weights.txt`` in the sample's folder.

Since the array is drawn, ``$SIGNOFF_NETLIST`` is the flat netlist that signoff extracts from the layout of ``dac32``. The extraction names every piece of a bottom plate after the unit instance that LVS matched it to (``xr4c4_botp``), so the bench takes each capacitor's element from the ``d[k]`` pin of that instance in the schematic ``cells/dac32.spice``, and its side from the bus on its top plate. It measures each capacitor at its drawn size, as on the schematic. The wiring that the extraction adds to the plates is not part of the weights yet. The schematic ``cells/dac32.spice`` is written by ``make netlist`` from the placement ``cells/dac32.placement``. A flat netlist whose capacitors name no unit of the schematic, or join a top plate to the other side's bottom plate, is refused (``tests/test_weights.py``).

With the kit's typical capacitance of 1.5 fF/um2 and 40 aF/um of edge, one 8.86 um square unit is 1.5 fF x 78.4996 + 0.04 fF x 35.44 = 119.167 fF. ngspice gives 119.167 fF for the same unit at ``cap_typ`` without mismatch (``tests/test_weights.py``). The kit's mismatch model gives each unit a spread of 1 % over the square root of its area in um2, 0.113 %, so an element of two units has 0.080 %.

Results
-------

The figures below are those of the loop bench on the schematic at the typical corner with the product rule ``second``. The 40 samples are the seeds 1 to 40 that ``signoff run`` uses, and they are the first 40 of the 500 samples of ``make mc500`` (``doc/loop_mc500.md``), which ran on 2026-12-21 at commit ``1a50f4e``. The 40-sample column is read from the same run. The least, median and greatest of every figure equal those of the earlier run at commit ``b842c03``. That earlier run of ``make mc500`` took 4 min 5 s on eight cores. ``make study`` runs the encoder study (``doc/encoder_study.md``) on the element weights of the last ``make mc500``, which it reads from ``build/signoff/dac32.sim.loop/spec/loop``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - 40 samples (least / median / greatest)
     - 500 samples (least / median / greatest)
   * - ``inband_gain_db``
     - at least 30 dB
     - 56.3 / 64.0 / 69.7 dB
     - 52.8 / 63.7 / 72.4 dB
   * - ``shaping_slope_db_dec``
     - at least 30 dB/dec
     - 35.6 / 38.5 / 40.8 dB/dec
     - 35.1 / 38.5 / 41.9 dB/dec
   * - ``first_order_gain_db``
     -
     - 51.0 / 57.4 / 64.3 dB
     - 45.5 / 57.9 / 67.1 dB
   * - ``first_order_slope_db_dec``
     -
     - 19.1 / 20.0 / 21.6 dB/dec
     - 17.6 / 20.0 / 21.9 dB/dec
   * - ``below_first_order_db``
     - mean at least 3 dB
     - 3.1 / 6.3 / 8.8 dB, mean 6.21 dB
     - -1.2 / 5.9 / 10.2 dB, mean 5.88 dB

The three rows are met on the 40 samples, and ``inband`` and ``shaping_order`` on every one of the 500. On the extracted array, in ``signoff run`` at commit ``6d0b8f3``, the 40 samples read 52.4 dB at the least for ``inband``, 35.3 dB/dec at the least for ``shaping_order`` and a mean of 5.97 dB for ``inband_margin``. The mismatch of each capacitor is drawn at random in the weight run, and the extracted netlist lists the capacitors in another order than the schematic, so each sample's weights differ from those of the schematic with the same seed. ``doc/loop_mc500.md`` gives each row's figure on every window of 40 consecutive seeds of the 500: the least slope lies from 35.1 to 37.0 dB/dec, so the row ``shaping_order`` has a margin of at least 5 dB/dec on any window of 40 samples, and no sample lies under 33 dB/dec. The mean of ``below_first_order_db`` lies from 4.99 to 6.57 dB, so ``inband_margin`` has a margin of at least 2 dB on any window of 40 samples.

On CI's 40 samples ``signoff sim signoff/dac32.toml loop --schematic`` printed ``row inband_margin, met on the schematic: 6.20633 dB (at least 3) at tt, mean of 40 samples``. ``tests/test_loop_bench.py`` runs that command and holds the mean that signoff prints to the mean of the 40 values of ``below_first_order_db`` that the bench printed in its samples' logs, within the six figures that signoff prints.

The planted fault ``first_order_order`` (``tests/faults/first_order.patch``, which gives the product generator the first-order rule) fails ``shaping_order``, because a first-order encoder rises at about 20 dB/dec. The same patch would not be caught by ``inband``, because the first-order encoder is still more than 45 dB below thermometer order, and no tighter per-sample row could catch it: under the parity restriction the product rule's least sample (52.8 dB) lies below first order's greatest (67.1 dB). With the patch the product rule is the first-order rule, so ``below_first_order_db`` is exactly 0 dB on every sample, and the same patch as ``first_order_inband`` fails ``inband_margin`` instead. In ``signoff run`` at commit ``1a50f4e`` the fault run printed ``caught by spec:inband_margin/schematic: 0 dB (at least 3) at tt, mean of 40 samples``. On the extracted array, in ``signoff run`` at commit ``6d0b8f3``, ``first_order_inband`` read 0 dB on ``inband_margin`` and ``first_order_order`` 17.2 dB/dec on ``shaping_order``, and both were caught.
