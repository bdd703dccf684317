Receiver model
==============

The receiver model, ``model/thrurx.va``, is one Verilog-A module for one mode, compiled by OpenVAF and loaded by
ngspice with ``pre_osdi``. It holds the signal path as a chain of linear sections and two limiters, and the offset
loop as the integrator that the circuit has. Every parameter is fitted at each corner by the command bench
``model`` of the sign-off configuration, which then compares the model's 622 Mb/s band with the extracted receiver
of the same run. Records too long for the transistors, such as the 10,000-bit PRBS7 record below, run on the model.

Equations
---------

The photocurrent ``i`` enters a 1 ohm sense resistor at ``pd_in``, and the offset loop subtracts its correction
``ic``. With ``s`` the Laplace variable and ``w0 = 2 pi tia_natural_hz``:

::

   v_tia  = Zt (i - ic) / (1 + 2 tia_damping s / w0 + (s / w0)^2)       Zt = 10^(zt_dbohm / 20)
   v_2    = v_tia / ((1 + s / 2 pi la_pole1_hz) (1 + s / 2 pi la_pole2_hz))
   v_la   = (la_swing_v / 2) tanh(2 la_gain v_2 / la_swing_v) / (1 + s / 2 pi la_pole3_hz)
   v_out  = (buf_swing_v / 2) tanh(2 buf_gain v_la / buf_swing_v) / (1 + s / 2 pi buf_pole_hz)
   out_p  = cm_v + v_out / 2,   out_n = cm_v - v_out / 2
   d(Zt ic)/dt = 2 pi f_hp v_2

The rate ``f_hp`` is ``hp_acq_hz`` while ``acq`` is above ``acq_threshold_v`` and ``hp_release_hz`` after it
falls, with a smooth step 20 mV wide between them. The loop gain is ``2 pi f_hp / s``, so ``f_hp`` is the loop's
unity-gain frequency and the high-pass corner. The integrator takes the stage-2 output, as the circuit's integrator
does. The model keeps that output linear, and the data's swing leaves the circuit's stage 2 short of limiting. In
the 155 Mb/s mode the band is set by the poles of stages 1 and 2 with their MIM banks and by the pole of stage 3's
larger load, and in the 622 Mb/s mode by the parasitic poles of the same stages.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - pd_in
     - photocurrent into the pin, returned to vss
   * - acq
     - acquisition input, a voltage against vss
   * - out_p, out_n
     - outputs, ideal voltages against vss
   * - vss
     - reference

Parameters and their fits
-------------------------

The bench runs three decks on the corner's header and cell netlist, so the TIA is the extracted one.
``benches/model_receiver.sp`` is the whole receiver of each mode at the operating point of its closed offset loop,
released and in acquisition, and gives the AC response of every block between its own ports. Each response is
fitted by its magnitude from 3 MHz to twice the bit rate, with the gain taken at 3 MHz. ``benches/model_swing.sp``
is the chain of TIA, limiting amplifier and output buffer without the offset loop, with the limiter's input swept
at DC by 0.2 V each way from a source in series with its reference input, and gives the limiting swings from the
flat ends of the transfer. The sweep bypasses the TIA because at slow_hot_bcs in the 155 Mb/s mode the TIA's
output range ends before the limiter limits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted to
   * - zt_dbohm, tia_natural_hz, tia_damping
     - transimpedance and the TIA's second-order roll-off
     - ref_out minus tia_out per photocurrent
   * - la_pole1_hz, la_pole2_hz
     - poles of limiter stages 1 and 2, which carry the banks
     - stage 1 output over the TIA output, stage 2 output over stage 1 output
   * - la_gain
     - small-signal gain of the three limiter stages
     - product of the three stage gains at 3 MHz
   * - la_pole3_hz
     - pole of stage 3, at la_p and la_n
     - limiter output over stage 2 output
   * - la_swing_v
     - differential peak-to-peak swing of the limiter output
     - DC sweep
   * - buf_gain, buf_pole_hz
     - gain and pole of the output buffer with the sampler pair as load
     - buffer output over limiter output
   * - buf_swing_v
     - differential peak-to-peak swing at the sampler
     - DC sweep
   * - cm_v
     - output common mode
     - operating point of the receiver
   * - hp_acq_hz, hp_release_hz
     - unity-gain frequency of the offset loop in acquisition and after release
     - loop gain taken as the TIA's open response over its closed one (see below)
   * - acq_threshold_v
     - threshold of the acq input
     - half of the vddd rail

The released loop gain is the TIA's transimpedance at 3 MHz over its response at each lower frequency, less one.
The acquisition loop gain is the released TIA response over the TIA response of the receiver in acquisition,
less one, from 1 MHz up.

Results
-------

Every figure in this section comes from the model bench of ``signoff run signoff/thrurx.toml``, with the TIA
extracted and the other blocks as schematics. The model's band and the receiver's are
taken with ``rxmeasure``'s bandwidth measure against the level at 10 MHz, as the rx_ac bench takes them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - zt_622_dbohm
     - 66.23
     - 68.61
     - 62.59
   * - tia_natural_622_mhz, tia_damping_622
     - 849, 0.613
     - 702, 0.667
     - 1075, 0.564
   * - la_pole1_622_mhz, la_pole2_622_mhz, la_pole3_622_mhz
     - 1866, 786, 1160
     - 1850, 776, 1028
     - 1939, 790, 1320
   * - la_gain_622, la_swing_622_v
     - 42.2, 1.570
     - 50.6, 1.622
     - 29.9, 1.497
   * - buf_gain_622, buf_pole_622_mhz, buf_swing_622_v
     - 1.98, 3348, 0.633
     - 2.22, 3006, 0.658
     - 1.65, 3772, 0.603
   * - cm_622_v
     - 1.052
     - 0.989
     - 1.117
   * - hp_acq_622_mhz, hp_release_622_khz
     - 20.7, 55.9
     - 19.9, 55.1
     - 16.3, 48.9
   * - bw_622_mhz, model
     - 554.5
     - 470.1
     - 634.0
   * - receiver_bw_622_mhz, extracted receiver
     - 552.5
     - 475.7
     - 624.6
   * - bw_622_err_pct (at most 10, the locked row model_bw_622)
     - 0.35
     - 1.18
     - 1.49
   * - zt_155_dbohm
     - 66.65
     - 68.45
     - 63.31
   * - tia_natural_155_mhz, tia_damping_155
     - 30416, 49.9
     - 2369, 5.9
     - 5300, 5.5
   * - la_pole1_155_mhz, la_pole2_155_mhz, la_pole3_155_mhz
     - 400, 205, 373
     - 333, 195, 329
     - 484, 217, 428
   * - la_gain_155, la_swing_155_v
     - 32.6, 1.038
     - 38.2, 1.075
     - 23.8, 0.949
   * - buf_gain_155, buf_pole_155_mhz, buf_swing_155_v
     - 1.63, 870, 0.301
     - 1.85, 785, 0.308
     - 1.34, 972, 0.291
   * - cm_155_v
     - 0.828
     - 0.782
     - 0.874
   * - hp_acq_155_mhz, hp_release_155_khz
     - 15.2, 40.8
     - 11.9, 34.9
     - 12.5, 39.2
   * - bw_155_mhz, model
     - 125.6
     - 104.3
     - 147.9
   * - receiver_bw_155_mhz, extracted receiver
     - 118.8
     - 96.1
     - 144.6
   * - bw_155_err_pct (no row)
     - 5.74
     - 8.55
     - 2.26

In the 155 Mb/s mode the TIA falls from 100 MHz on more gently than two poles can follow, and its fit comes out
as one pole near 300 MHz at tt with the second far beyond the band. That is why the 155 Mb/s model band lies 2 to
9% above the receiver's.

In the sign-off run, with eight benches at a time on eight cores, the bench took 70 s at tt, with the long record,
and 33 to 59 s at the other corners, each on one core.

Long record
-----------

At tt the bench runs 10,100 bits of PRBS7 at 622.08 Mb/s through the 622 Mb/s model. The photocurrent is 20 uA
peak-to-peak on 10 uA with 100 ps edges, written by ``rxmeasure``'s PRBS stimulus, and arrives at 1 ns, so the
loop starts from zero correction as after power-down. acq is high for N_ACQ clock periods of 12.86 ns, with N_ACQ
read from ``benches/sequence.inc``, and the PRBS starts at 200 ns, so the photocurrent holds its mean level
through acquisition. The eye and the errors are taken by ``rxmeasure`` over 10,000 bits from the 21st bit on.

The receiver's input-referred noise is added as a current at the model's input. ``benches/model_noise.sp`` takes
the 622 Mb/s receiver's input-referred density from ``.noise`` in the same run, and ``rxmeasure.noisegen`` shapes
Gaussian samples of fixed seed (622) to it over 10 kHz to 1 GHz, every 0.125 ns, for an XSPICE file source. The
noise is an estimate from .noise, because ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
   * - receiver_in_622_narms, output noise over the transimpedance at 1 MHz, as in rx_noise
     - 174.1 nA
   * - noise_source_622_narms, rms of the injected current over 10 kHz to 1 GHz
     - 290.0 nA
   * - receiver_noise_out_622_mvrms, output noise of the receiver
     - 30.45 mV
   * - noise_out_622_mvrms, the injected density through the model's response
     - 30.88 mV
   * - eye_622_ui, horizontal eye over 10,000 bits (stretch row model_eye_622, at least 0.75)
     - 0.970 UI
   * - errors_622
     - 0

The injected current is larger than the input-referred figure because the input-referred density rises with
frequency, where the transimpedance falls. Through the model it gives the receiver's output noise to within 1.5%.

Planted fault
-------------

``tests/faults/stage1_bank_inverted.patch`` gives the stage 1 bank switches m622 in place of m155, so that bank
is closed in the 622 Mb/s mode. The sign-off run plants it in a copy and expects the row bw_622 to fail. Applied in
a scratch copy of the project and run with ``signoff sim``, rx_ac gave the bw_622 figures below against the
specification's 430 MHz, and the model bench at tt moved the model's band with it.

.. list-table::
   :header-rows: 1

   * - Figure, with the fault
     - tt
     - slow_cold
     - fast_hot
   * - bw_622_mhz from rx_ac
     - 345.3
     - 292.4
     - 403.2
   * - la_pole1_622_mhz of the model
     - 503.2 (1866 without)
     - not run
     - not run
   * - bw_622_mhz of the model
     - 370.8 (554.5 without)
     - not run
     - not run

The model bench was run with the fault at tt only.

Limits of the model
-------------------

The model holds one mode with the rail of that mode, so a change of mode or rail is a new instance. It has no
limit on the correction (102 to 168 uA in the circuit over corners and modes), no release kick, no power-down and no
supply dependence, and its noise is the receiver's input-referred noise from .noise at tt. Its poles are fitted
to the magnitude only, so the group delay of the transistor chain is not reproduced.
