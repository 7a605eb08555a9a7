Behavioural model
=================

The model in pirouette_pa/model.py describes pa_top at the 2.44 GHz fundamental as a memoryless complex gain with an additive output noise floor. Envelopes are in sqrt(W), so that ``|a|^2`` is the available input power and ``|b|^2`` the power delivered to the 50 Ohm load::

    b(t) = g(|a|) exp(j phi(|a|^2)) a(t) + n(t)

    20 log10 g = G(P_in)                 G a monotone cubic (PCHIP) through the transistor points,
                                         P_in in dBm, held at the ends of the fitted range
    phi(P) = phi0 + c1 P + c2 P^2        P = |a|^2 in W, held above the fitted range
    n                                    complex white Gaussian noise, density N0 = output noise floor

The model bench (benches/model.py, command bench ``model`` in signoff/pa.toml, ``make model CORNER=...``) makes its parameters at each corner from pa_top with the extracted power stage, through the same header and netlist as every other row:

1. six 25 ns single-tone transients, measured over the same 12-cycle window and DFT as the large-signal bench, at inputs spaced evenly from -24 dBm (about 10 dB below the 4 dBm point) to 4.5 dB above the input that the first point's gain gives for 14 dBm (3 dB beyond the 14 dBm point with 1.5 dB for compression). Where the fit has not fallen 1 dB below its gain at 4 dBm output inside that range, points are added 3 dB apart, at most three (ff_cold takes one);
2. a .noise run of pa_top from 2.40 to 2.48 GHz with a 50 Ohm source and a noiseless 50 Ohm load. The output density at 2.44 GHz into the load is the noise floor. The noise figure is an estimate from the input-referred density, F = 1 + (vn^2 - 4kTR) / (4 k 290 K R), since ngspice has no periodic noise analysis and the class-B stage is biased at its quiescent point there;
3. one further transient at the input that the model gives for 14 dBm output. It is kept out of the fit, and ``gain_error_db`` is the model's gain there against the transistors' (row model_agreement).

``op1db_dbm`` is the first output above 4 dBm where the model's gain has fallen 1 dB below its value at 4 dBm output (row model_op1db). The model does not extrapolate, so a gain that never falls that far inside the fitted range gives nan. An amplifier that never reaches 14 dBm leaves the check point and its figures as nan.

Choice of the AM-AM form
------------------------

Four forms were fitted to the six points of each corner: Rapp, Saleh, a cubic in the input power in dBm, and the monotone-cubic table. ``make model_forms`` (benches/model_forms.py) compares each with transistor points every 1.5 dB between the fit points, 12 or 13 per corner, and writes doc/model_forms.rst. The three curves with three or four parameters miss the slow gain droop of the class-B pair below compression and place OP1dB up to 1.1 dB low. The table has the least rms error at four corners, and at ss_cold 0.006 dB more than Rapp with the same OP1dB, so it stays the model's form (``CHOSEN_FORM``). Figures from the run of ``make model_forms`` at 36e6f9f on the extracted stage:

.. list-table::
   :header-rows: 1

   * - Corner
     - Table, rms error (dB)
     - Best other form, rms error (dB)
     - OP1dB, table (dBm)
     - OP1dB of the dense sweep (dBm)
   * - tt
     - 0.025
     - 0.052 (Saleh)
     - 15.00
     - 15.22
   * - ss_hot
     - 0.028
     - 0.070 (Rapp)
     - 13.83
     - 13.87
   * - ss_cold
     - 0.042
     - 0.036 (Rapp)
     - 15.05
     - 15.43
   * - ff_hot
     - 0.027
     - 0.061 (Saleh)
     - 14.82
     - 15.09
   * - ff_cold
     - 0.035
     - 0.041 (cubic)
     - 16.55
     - 16.88

The bench still prints, for the record, the error of each form at each inner fit point when that point is kept out of its fit (``held_out_rms_*_db``). That error is too coarse to choose by: six points over 25 dB let Saleh win at tt and ss_hot while it places OP1dB 0.4 and 1.0 dB low. The first version of the bench chose the form by its error at the fitted points, which is recorded in doc/failures.rst.

Figures at each corner
----------------------

From the sign-off run of make test at 46490d6 (``signoff run signoff/pa.toml``, model rows, transistor points on the extracted power stage, model figures from the table):

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Model gain at 14 dBm (dB)
     - Check transient (dB)
     - gain_error_db
     - AM-PM at 14 dBm (deg)
     - Noise floor (dBm/Hz)
     - Noise figure, estimate (dB)
     - ACPR at 6 dB back-off (dBc)
   * - tt
     - 15.00
     - 18.162
     - 18.167
     - 0.005
     - -7.2
     - -148.7
     - 6.2
     - -47.5
   * - ss_hot
     - 13.83
     - 15.905
     - 15.931
     - 0.026
     - -9.6
     - -149.3
     - 7.1
     - -47.8
   * - ss_cold
     - 15.05
     - 19.406
     - 19.427
     - 0.021
     - -11.6
     - -148.9
     - 5.2
     - -44.1
   * - ff_hot
     - 14.82
     - 16.467
     - 16.493
     - 0.025
     - -4.4
     - -148.8
     - 7.5
     - -49.8
   * - ff_cold
     - 16.55
     - 17.462
     - 17.499
     - 0.037
     - -8.4
     - -150.0
     - 5.7
     - -43.9

The AM-PM is the phase at 14 dBm output less the phase at the lowest fit point. model_agreement holds at every corner. model_op1db misses at ss_hot, 13.83 dBm against 14 dBm in that run, which is the compression row's miss at the same corner seen through the model (doc/failures.rst, "Compression at 125 C"), and stands in signoff/pending.

16-QAM at 6 dB back-off
-----------------------

pirouette_pa/burst.py makes a burst of 1000 16-QAM symbols at 10 Msymbol/s with a root-raised-cosine pulse of roll-off 0.35 (16 symbols span, 16 samples a symbol, seed 2440 for the symbols and the noise). The input is scaled so that the model's average output lies 6 dB below its OP1dB, the burst goes through the model with the noise floor added, and ACPR is the power in 13.5 MHz at 20 MHz offset over the power in 13.5 MHz at the carrier, the worse side counting. The source alone gives about -65 dBc. The model gives -43.9 to -49.8 dBc over the corners in the sign-off run at 46490d6, against the stretch target of -30 dBc. ``make backoff`` runs the model bench at tt and plots the output spectrum against the source's in build/backoff/backoff_spectrum.png. The bench also prints the share of the burst's samples above the fitted input range (``backoff_above_range_pct``), where the table holds its top gain.

Planted fault
-------------

tests/faults/output_balun_swapped.patch exchanges the output balun's windings in pa_top, listed as a [[fault]] that fails spec:model_op1db. The drains then see a low, detuned load, and the model's OP1dB falls to 11.35 dBm at tt, 10.21 dBm at ss_cold and 11.53 dBm at ff_hot (``signoff sim signoff/pa.toml model`` on a copy of 6b4eb23 with the patch applied). The amplifier then never reaches 14 dBm, so the check figures are nan. Because model_op1db already misses at ss_hot without the fault, signoff counts no catch, and the fault stands in signoff/pending until that row passes.

Limits of the model
-------------------

The model has no memory, so it says nothing of bias or supply modulation by the burst's envelope, and its AM-PM is a quadratic in the input power. The noise figure is a small-signal estimate at the quiescent point. Above the fitted range the table holds its top gain, which is optimistic for envelope peaks there.
