Error budget
============

The budget splits the reading error into its shares at each corner, using the Verilog-A model with the parameters
that the model bench fits at that corner on the extracted core (unit runs of each HBT group and resistor, and the
generator run at the nominal code). The model reads within 0.08 C of the transistors at every corner (the
model_agreement row), so its shares stand for the circuit's.

We split two kinds of share:

- Systematic shares move the reading at every sample alike. Each is the shift of the reading when the corner's
  parameters of one kind (the HBT unit laws, the resistors' values and temperature coefficients, or the mirror
  ratios and the amplifiers' systematic offsets) are set into the typical card. The typical card's own error is
  the conversion's residual (curvature), and what the three kinds leave of the whole corner's shift is listed as
  their interaction. Systematic shares add with their signs.
- Random shares are sigmas over 500 mismatch samples with one source drawn at a time (every HBT instance's area,
  every mirror unit, every resistor unit, the OTA's offset and each buffer's offset), as in the model's 1000-sample
  run (``doc/model_samples.rst``). Random shares add as the root of the sum of squares. Beside their sum stands the
  sigma of 500 samples with every source drawn together.

Each share is given for the error before trim at 27 C (nominal code) and for the signed error after the one-point
trim at both ends of the range, where the trimmed error is largest. The run is ``make budget``, after
``make model-samples``; it took 3.2 minutes.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Share
     - Corner
     - Before trim, 27 C (C)
     - After trim, -20 C (C)
     - After trim, 85 C (C)
   * - curvature and typical residual
     - tt
     - -0.035
     - -0.006
     - -0.061
   * - HBT spread
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - resistor spread
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - mirror and offsets, systematic
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - interaction
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - HBT area mismatch
     - tt
     - sigma 1.284
     - sigma 0.064
     - sigma 0.087
   * - mirror mismatch
     - tt
     - sigma 0.314
     - sigma 0.049
     - sigma 0.052
   * - resistor mismatch
     - tt
     - sigma 0.627
     - sigma 0.048
     - sigma 0.053
   * - OTA offset
     - tt
     - sigma 0.627
     - sigma 0.140
     - sigma 0.129
   * - vb buffer offset
     - tt
     - sigma 0.392
     - sigma 0.060
     - sigma 0.079
   * - vptat buffer offset
     - tt
     - sigma 0.388
     - sigma 0.086
     - sigma 0.087
   * - sum of systematic shares; root sum of squares of the random ones
     - tt
     - -0.035; sigma 1.685
     - -0.006; sigma 0.199
     - -0.061; sigma 0.209
   * - whole model at the corner; sigma of all sources drawn together
     - tt
     - -0.035; sigma 1.625
     - -0.006; sigma 0.163
     - -0.061; sigma 0.175
   * - curvature and typical residual
     - slow_cold
     - -0.035
     - -0.006
     - -0.061
   * - HBT spread
     - slow_cold
     - -1.011
     - +0.059
     - -0.014
   * - resistor spread
     - slow_cold
     - +0.645
     - -0.258
     - +0.321
   * - mirror and offsets, systematic
     - slow_cold
     - -0.001
     - -0.006
     - +0.010
   * - interaction
     - slow_cold
     - +0.005
     - -0.010
     - -0.006
   * - HBT area mismatch
     - slow_cold
     - sigma 1.335
     - sigma 0.065
     - sigma 0.088
   * - mirror mismatch
     - slow_cold
     - sigma 0.367
     - sigma 0.049
     - sigma 0.052
   * - resistor mismatch
     - slow_cold
     - sigma 0.771
     - sigma 0.050
     - sigma 0.053
   * - OTA offset
     - slow_cold
     - sigma 0.656
     - sigma 0.146
     - sigma 0.135
   * - vb buffer offset
     - slow_cold
     - sigma 0.277
     - sigma 0.055
     - sigma 0.069
   * - vptat buffer offset
     - slow_cold
     - sigma 0.334
     - sigma 0.080
     - sigma 0.077
   * - sum of systematic shares; root sum of squares of the random ones
     - slow_cold
     - -0.396; sigma 1.769
     - -0.220; sigma 0.200
     - +0.249; sigma 0.206
   * - whole model at the corner; sigma of all sources drawn together
     - slow_cold
     - -0.396; sigma 1.805
     - -0.220; sigma 0.171
     - +0.249; sigma 0.179
   * - curvature and typical residual
     - fast_hot
     - -0.035
     - -0.006
     - -0.061
   * - HBT spread
     - fast_hot
     - +0.882
     - -0.048
     - +0.083
   * - resistor spread
     - fast_hot
     - -0.682
     - +0.268
     - -0.372
   * - mirror and offsets, systematic
     - fast_hot
     - +0.001
     - +0.007
     - -0.008
   * - interaction
     - fast_hot
     - +0.004
     - -0.012
     - -0.009
   * - HBT area mismatch
     - fast_hot
     - sigma 1.348
     - sigma 0.069
     - sigma 0.094
   * - mirror mismatch
     - fast_hot
     - sigma 0.304
     - sigma 0.051
     - sigma 0.054
   * - resistor mismatch
     - fast_hot
     - sigma 0.555
     - sigma 0.050
     - sigma 0.052
   * - OTA offset
     - fast_hot
     - sigma 0.705
     - sigma 0.153
     - sigma 0.144
   * - vb buffer offset
     - fast_hot
     - sigma 0.389
     - sigma 0.061
     - sigma 0.080
   * - vptat buffer offset
     - fast_hot
     - sigma 0.399
     - sigma 0.089
     - sigma 0.085
   * - sum of systematic shares; root sum of squares of the random ones
     - fast_hot
     - +0.170; sigma 1.739
     - +0.210; sigma 0.212
     - -0.367; sigma 0.221
   * - whole model at the corner; sigma of all sources drawn together
     - fast_hot
     - +0.170; sigma 1.775
     - +0.210; sigma 0.180
     - -0.367; sigma 0.186

.. list-table::
   :header-rows: 1

   * - Option
     - Untrimmed sigma at 27 C (C)
     - Stretch worst of 500 (C)
     - Stretch yield
     - All 30 pass
   * - as built
     - 1.805
     - 5.79
     - 88.6%
     - 2.6%
   * - rhigh units of 4 times the area
     - 1.684
     - 5.46
     - 90.4%
     - 4.8%
   * - OTA pair and load of twice the area
     - 1.730
     - 5.54
     - 89.2%
     - 3.2%
   * - buffer pairs and mirrors of 4 times the area
     - 1.761
     - 5.54
     - 89.4%
     - 3.5%
   * - all three above
     - 1.555
     - 4.85
     - 93.0%
     - 11.3%
   * - all three and 128 instances each of Q1 and Q2
     - 1.213
     - 4.82
     - 98.4%
     - 61.6%

.. END OF TABLE

Reading the budget
------------------

- Before trim, the HBT area mismatch of Q1 against Q2 is the largest share at every corner (sigma 1.28 to 1.35 C),
  then the OTA's offset and the resistor mismatch (0.56 to 0.77 C each, most of the latter from the rhigh unit of
  each stack, whose own sigma is about 4%), then the buffers' offsets (0.28 to 0.40 C each) and the mirror
  (0.30 to 0.37 C). The HBT corners and the resistor corners move the reading by about 1 C and 0.7 C in opposite
  directions, so the corners' systematic errors stay within 0.4 C.
- After trim, the resistor corners (Rt/Rpt drifting with temperature) are the largest systematic share (0.26 to
  0.37 C at the ends) and the OTA's offset the largest random one (sigma 0.13 to 0.15 C). Every share is small
  against the 2.0 C limit.
- The random shares add up to within 10% of the sigma with every source drawn together, so the sources are
  nearly independent. The typical card's own residual (0.035 C at 27 C, 0.061 C at 85 C) is the model's, and is
  larger than the transistors' 0.007 C because the model agrees with them to 0.07 C at tt.

The untrimmed stretch row (3 C over the whole range before trim) is out of reach of this core. The HBT area
mismatch alone has a sigma of 1.28 to 1.35 C at 27 C, and the largest of 30 samples of such a spread is about 2.4
sigma (3.1 to 3.2 C) before any other share or the temperature slope is added. Only more instances of Q1 and Q2
shrink it, as 1/sqrt(N), so the stretch row would need at least twice the 64 instances of each in a redrawn core.
The second table of the run weighs the design options on the model at slow_cold, each by scaling the sigma of its
source as its area or count would (none of them is built). Each schematic option alone gains little, and all
three together lift the chance that all 30 samples of the sign-off run meet 3 C from 2.6% to 11%. Doubling Q1 and
Q2 as well takes it to 62%, so even a redrawn core leaves the stretch row at even odds. No circuit was changed for
it.
