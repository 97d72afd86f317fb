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
- Poly resistors: a lone rppd unit of Rpt (w=1u l=9.57u) and a lone rhigh unit (w=1u l=1.4u), each fed 1 uA, at
  27 C with typical models. Their noise density at 100 kHz is compared with sqrt(4kTR), R taken from the DC
  voltage.

The run used three workers and took 219 s wall and 5.3 min of CPU.

Results
-------

The kit's poly resistors are not noiseless: a lone rppd and rhigh unit give 1.000 and 1.002 times their thermal
noise. In the whole circuit they carry 7% of the vb noise power and 16 to 18% of the vptat noise power. Note that ngspice's per-device line of an OSDI device (the kit's MOS and
resistors) came out larger than the whole output's noise, so the resistors' share is summed from the lines of
their named generators (body thermal, body 1/f and the two end resistances), which stay below the total.

One reading carries about 0.07 C rms of noise at tt (0.063 C at slow_cold, 0.079 C at fast_hot), before trim, over
a band of 1 Hz to about 2 MHz. The combination with the two outputs uncorrelated and the .noise of the conversion
itself agree within 1%, so the correlation through the shared Ipt is small, and the uncorrelated figure can be used.
Full correlation of either sign would bound it at 0.012 to 0.111 C. vptat contributes more than vb at every
corner. An ADC that averages several readings, or samples through a narrower band, will see less.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - VB (V)
     - 0.6309
     - 0.7031
     - 0.5404
   * - VPTAT (V)
     - 0.5892
     - 0.4923
     - 0.7110
   * - vb closed-loop band (MHz)
     - 2.09
     - 1.73
     - 2.58
   * - vptat closed-loop band (MHz)
     - 1.83
     - 1.46
     - 2.34
   * - vb noise (uV rms)
     - 126.8
     - 104.5
     - 159.1
   * - vptat noise (uV rms)
     - 212.5
     - 178.4
     - 260.5
   * - Poly resistors' share of the vb noise power (%)
     - 7.3
     - 7.3
     - 6.9
   * - Poly resistors' share of the vptat noise power (%)
     - 17.5
     - 18.1
     - 16.4
   * - dT/dVB (C/mV)
     - -0.267
     - -0.229
     - -0.311
   * - dT/dVPTAT (C/mV)
     - 0.285
     - 0.327
     - 0.236
   * - Reading, outputs uncorrelated (mC rms)
     - 69.42
     - 63.02
     - 78.93
   * - Reading, full correlation either sign (mC rms)
     - 26.85 to 94.43
     - 34.38 to 82.22
     - 12.09 to 110.97
   * - Reading from .noise of the conversion (mC rms)
     - 69.47
     - 63.41
     - 78.40

.. list-table::
   :header-rows: 1

   * - Lone unit, 1 uA, 27 C, typical
     - Noise density at 100 kHz over sqrt(4kTR)
   * - rppd
     - 1.0000
   * - rhigh
     - 1.0016

.. END OF TABLE
