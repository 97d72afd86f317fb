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
``make model-samples``.

.. TABLE FROM THE RUN
.. END OF TABLE
