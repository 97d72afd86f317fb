Noise
=====

The ADC samples vb and vptat and the conversion takes T = A mu + B + C mu^2 with mu = VPTAT/(VB + VPTAT)
(``tsense/reading.py``). The noise of one reading therefore comes from both outputs, weighted by the slope of the
conversion: dT/dVB = -(A + 2C mu) VPTAT/(VB + VPTAT)^2 and dT/dVPTAT = (A + 2C mu) VB/(VB + VPTAT)^2. The figures
below are an estimate from ngspice .noise on the small-signal model at the operating point. They include no
sampling (kT/C) noise of the ADC and no noise of the supply.

What was run
------------

``make noise`` (``tsense/noise.py``) runs ``benches/noise.sp`` through ``signoff sim benches/characterise.toml
noise`` at tt, slow_cold and fast_hot, each at its own temperature and supply. The core is the extracted netlist and
every other block its schematic, at the nominal code, before trim, with nominal matching and the 2 pF sampling
capacitor on each output. The deck instantiates the blocks as the top does, with a zero-volt source at each buffer
input. An AC drive on that source gives the buffer's closed-loop response, and its -3 dB frequency is the band's
upper edge. The band starts at 1 Hz. The solver is ngspice's default sparse solver, since KLU breaks .noise.

- vb and vptat: .noise of each output, integrated by ngspice from 1 Hz to its own buffer's -3 dB frequency. The
  same analysis lists the integrated noise of every device, and the share of the poly resistors is the sum of the
  squares of every rppd and rhigh element (the r3_cmc element nr1 inside the kit's cells) over the total.
- Reading, uncorrelated: the two outputs' rms noise times their slopes, added in power. Treating them as
  uncorrelated is an approximation, because both outputs carry the noise of the PTAT generator (Ipt sets VPTAT and
  Q3's current). The range for full correlation of either sign is given beside it.
- Reading, from .noise: the bench's conversion source (``benches/reading.spice``) computes the reading from both
  outputs, and .noise of that node keeps their correlation. Its spectrum is integrated from 1 Hz to the wider of
  the two bands.

.. TABLE FROM THE RUN

.. END OF TABLE
