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
does. The model keeps that output linear, and the data's swing leaves the circuit's stage 2 short of limiting. The poles of stages 1 and 2 are the band limit that the MIM banks set in the
155 Mb/s mode, and the parasitic poles of the same stages in the 622 Mb/s mode.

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

Every figure in this section comes from one run of ``signoff sim signoff/thrurx.toml model --corner CORNER`` for
each corner, with the TIA extracted and the other blocks as schematics. The model's band and the receiver's are
taken with ``rxmeasure``'s bandwidth measure against the level at 10 MHz, as the rx_ac bench takes them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - zt_622_dbohm
     - 65.16
     - 67.53
     - 61.52
   * - tia_natural_622_mhz, tia_damping_622
     - 1137, 0.691
     - 883, 0.748
     - 1811, 0.637
   * - la_pole1_622_mhz, la_pole2_622_mhz, la_pole3_622_mhz
     - 2053, 1190, 1039
     - 2186, 1162, 946
     - 2024, 1222, 1146
   * - la_gain_622, la_swing_622_v
     - 46.5, 1.573
     - 58.4, 1.617
     - 31.5, 1.506
   * - buf_gain_622, buf_pole_622_mhz, buf_swing_622_v
     - 1.58, 3871, 0.629
     - 1.75, 3509, 0.649
     - 1.33, 4317, 0.601
   * - cm_622_v
     - 1.055
     - 0.993
     - 1.118
   * - hp_acq_622_mhz, hp_release_622_khz
     - 30.3, 40.1
     - 39.0, 45.6
     - 12.7, 23.6
   * - bw_622_mhz, model
     - 607.7
     - 513.5
     - 692.1
   * - receiver_bw_622_mhz, extracted receiver
     - 618.2
     - 528.3
     - 696.7
   * - bw_622_err_pct (at most 10, the locked row model_bw_622)
     - 1.70
     - 2.79
     - 0.67
   * - zt_155_dbohm
     - 64.62
     - 66.22
     - 61.35
   * - tia_natural_155_mhz, tia_damping_155
     - 8428, 13.3
     - 4117, 9.9
     - 2908, 3.0
   * - la_pole1_155_mhz, la_pole2_155_mhz, la_pole3_155_mhz
     - 220, 231, 882
     - 181, 196, 797
     - 268, 273, 973
   * - la_gain_155, la_swing_155_v
     - 14.6, 0.775
     - 17.2, 0.790
     - 10.4, 0.744
   * - buf_gain_155, buf_pole_155_mhz, buf_swing_155_v
     - 1.01, 3908, 0.291
     - 1.12, 3523, 0.297
     - 0.85, 4443, 0.283
   * - cm_155_v
     - 0.829
     - 0.784
     - 0.876
   * - hp_acq_155_mhz, hp_release_155_khz
     - 15.0, 10.7
     - 13.2, 10.1
     - 8.5, 7.8
   * - bw_155_mhz, model
     - 124.7
     - 98.2
     - 156.0
   * - receiver_bw_155_mhz, extracted receiver
     - 119.9
     - 91.9
     - 153.8
   * - bw_155_err_pct (no row)
     - 3.97
     - 6.86
     - 1.41

In the 155 Mb/s mode the TIA falls from 100 MHz on more gently than two poles can follow, and its fit comes out
as one pole near 320 MHz at tt with the second far beyond the band. That is why the 155 Mb/s model band lies 4 to
7% above the receiver's.

The bench takes 42 s at tt, with the long record, and 27 to 36 s at the other corners, each on one core.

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
     - 224.3 nA
   * - noise_source_622_narms, rms of the injected current over 10 kHz to 1 GHz
     - 330.7 nA
   * - receiver_noise_out_622_mvrms, output noise of the receiver
     - 30.43 mV
   * - noise_out_622_mvrms, the injected density through the model's response
     - 30.62 mV
   * - eye_622_ui, horizontal eye over 10,000 bits (stretch row model_eye_622, at least 0.75)
     - 0.968 UI
   * - errors_622
     - 0

The injected current is larger than the input-referred figure because the input-referred density rises with
frequency, where the transimpedance falls. Through the model it gives the receiver's output noise to within 1%.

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
     - 199.4
     - 164.4
     - 241.5
   * - la_pole1_622_mhz of the model
     - 232.6 (2053 without)
     - not run
     - not run
   * - bw_622_mhz of the model
     - 214.2 (607.7 without)
     - not run
     - not run

The model bench was run with the fault at tt only.

Limits of the model
-------------------

The model holds one mode with the rail of that mode, so a change of mode or rail is a new instance. It has no
limit on the correction (66 to 168 uA in the circuit over corners and modes), no release kick, no power-down and no
supply dependence, and its noise is the receiver's input-referred noise from .noise at tt. Its poles are fitted
to the magnitude only, so the group delay of the transistor chain is not reproduced.
