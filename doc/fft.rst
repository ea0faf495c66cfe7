Coherent FFT
============

The fft bench (``benches/fft.py``) converts a coherent sine with the
extracted ``sar10_core`` and the SAR logic model, and judges the rows sndr,
fin_near_nyquist and power at every corner, and the stretch row sndr_10ms at
tt. How the SNDR is built is described in README (Coherent FFT). In short, the
error power is the static error of the behavioural loop with the core's
extracted weights over 4096 samples, plus the dynamic excess of the
transistor-level codes over the behavioural codes of the same inputs, plus
the comparator noise at the 250 uV row limit and kT/C, both referred to the
input.

Short form
----------

24 samples of 11 cycles (fin/fs = 0.4583) after one conversion of warm-up,
-1 dBFS (456.3 LSB at every corner, since VREF is the supply), one ngspice
run a corner with KLU and device bypass. The figures are those of the
clean-clone CI at commit 18cdf2b (``signoff run signoff/sar10.toml`` inside
``.ci/run``, pinned to two cores); the CI at 6c79e27 printed the same.

.. list-table::
   :header-rows: 1

   * - run
     - SNDR
     - ENOB
     - SFDR
     - plain FFT
     - without added noise
     - static alone
     - excess (rms, peak)
     - offset
   * - tt
     - 57.71 dB
     - 9.29
     - 66.3 dB
     - 60.79 dB
     - 59.16 dB
     - 60.80 dB
     - 0.20, 1 LSB
     - -11.1 LSB
   * - ss_cold
     - 56.78 dB
     - 9.14
     - 63.3 dB
     - 58.42 dB
     - 58.05 dB
     - 60.78 dB
     - 0.28, 1 LSB
     - -8.5 LSB
   * - ff_hot
     - 57.77 dB
     - 9.30
     - 64.4 dB
     - 60.22 dB
     - 59.07 dB
     - 60.67 dB
     - 0.20, 1 LSB
     - -13.8 LSB
   * - tt, 10 MS/s
     - 53.27 dB
     - 8.56
     - 57.3 dB
     - 54.05 dB
     - 53.74 dB
     - 60.73 dB
     - 0.60, 2 LSB
     - -11.3 LSB

The added noise is 0.224, 0.236 and 0.214 LSB rms at tt, ss_cold and ff_hot
(250 uV over an attenuation of 0.952, with VREF = 1.2, 1.14 and 1.26 V). The
static figure alone is within 0.3 dB of 60.96 dB, that of an ideal 10-bit
quantizer at -1 dBFS, at every corner.

- The sndr row is met at every corner, by 0.78 dB at ss_cold. The stretch row
  sndr_10ms misses by 2.7 dB, with an excess of 0.60 LSB: at 10 MS/s the
  tracking phase is 25 ns.
- Before device bypass, outside CI (commit 039a17e, the CI's netlist, headers
  made from signoff's tt header with sed), the same bench gave 58.82, 55.93 and 56.92 dB at tt,
  ss_cold and ff_hot and 52.98 dB at 10 MS/s. At ss_cold three of the 24
  codes then differed from the behavioural codes by one, samples 0, 14 and
  19; samples 0 and 14 lie where the sine is steepest. Sample 0, the first
  after the warm-up, read one low in three of those four runs. We have not
  traced it.
- A 24-sample record moves by single codes. At ss_cold two inputs (samples
  12 and 23) lie within numerical noise of a decision threshold: the CI at
  039a17e converted them to 378 and 270 (56.78 dB), and the same deck run
  again with ngspice outside CI gave 379 and 271 (55.93 dB). At tt one input
  (sample 14) goes to 618 in CI and to 619 outside it, 57.71 against 58.82 dB.
  The short form therefore reads the SNDR to within about 1 dB.
- The offset agrees with the conversion bench (``doc/conversions.rst``,
  -11.35, -8.30 and -14.32 LSB) within 0.5 LSB.

Full form
---------

128 samples of 63 cycles (fin/fs = 0.4922) at -1 dBFS, run outside CI as four
ngspice runs of 32 samples side by side, each with a warm-up of its own, on
the same netlist and the CI's headers, with the bench of commit 9af9f87
(device bypass). The three corners ran together on seven cores:

.. code-block:: sh

   SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 taskset -c 0-3,5-7 python benches/fft.py \
       --samples 128 --cycles 63 --workers 4 --header header_tt.spice \
       --netlist sar10_core.spice --workdir runs/full_tt

``make fft-full CORNER=tt`` runs the same on the netlist and header of the
last ``signoff run``. The plain FFT of the 128 transistor-level codes is the
full form's figure. With the added noise of the short form it reads:

.. list-table::
   :header-rows: 1

   * - corner
     - plain FFT
     - plain FFT with added noise
     - SFDR (largest spur)
     - short form (CI)
     - DR-13 construction on 128 samples
     - excess on 128 samples
   * - tt
     - 59.21 dB
     - 57.74 dB
     - 64.5 dB (HD2)
     - 57.71 dB
     - 55.79 dB
     - 0.37 LSB, 20 codes
   * - ss_cold
     - 59.88 dB
     - 58.06 dB
     - 66.7 dB (HD2)
     - 56.78 dB
     - 56.17 dB
     - 0.33 LSB, 14 codes
   * - ff_hot
     - 59.08 dB
     - 57.76 dB
     - 63.8 dB (HD2)
     - 57.77 dB
     - 55.28 dB
     - 0.42 LSB, 23 codes

Spectra of the 128 codes (``tools/fft_spectrum.py``, from the records in
``tests/cases/fft_full_*_record.csv``):

.. image:: fft_tt.png
.. image:: fft_ss_cold.png
.. image:: fft_ff_hot.png

- Every corner meets 56 dB on the full form's plain FFT with the added noise,
  by 1.7 to 2.1 dB.
- The short form in CI differs from it by -0.03, -1.28 and +0.01 dB at tt,
  ss_cold and ff_hot.
- Over 128 samples the DR-13 construction reads 2.0, 1.9 and 2.5 dB under the
  plain FFT with the same added noise, and under 56 dB at tt and ff_hot. A
  code one off the behavioural code adds a whole LSB squared to the excess,
  while its true error moves by less, because the behavioural code's own
  quantization error is already counted in the static part. The construction
  is therefore pessimistic once single-code flips are frequent. We have not
  changed the short form for this, and the pending row keeps the
  construction's figures.
- The codes that differ from the behavioural ones read low in 19 of 20 cases
  at tt, and lie where the sine is steep (mean |cos| 0.89 against 0.64 over
  the record). The largest spur is HD2 at -64.5, -66.7 and -63.8 dBc, where
  the tracking bench on the sampling network alone gives -72 to -73 dBc at
  its top-plate samples. The step from the tracking network to the codes has
  not been traced yet.
- Each corner took 63 to 68 minutes of CPU (3838, 4055 and 3788 s), 28 to 29
  minutes of wall time.

Added noise against trrandom
----------------------------

``tools/fft_noise_check.py`` sizes one Gaussian ``trrandom`` current source
drain to source on each of the 62 comparator transistors of the extracted
core that are not shorted, exactly as the noise bench sizes them on the
comparator alone at tt (gamma 1.576, input gm 8.65 mS, 100 ps hold), and
runs the short form on that netlist at tt (commit a43f03f, without device
bypass):

.. code-block:: sh

   SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 python tools/fft_noise_check.py \
       --header header_tt.spice --comparator sar_comparator.spice \
       --core sar10_core.spice --workdir runs/noise_check/tt \
       --noiseless runs/fft2_tt/command.log

.. list-table::
   :header-rows: 1

   * - run
     - SNDR
     - without added noise
     - excess
     - offset
   * - noiseless
     - 58.82 dB
     - 60.80 dB
     - 0
     - -11.12 LSB
   * - trrandom in the comparator
     - 57.64 dB
     - 59.06 dB
     - 0.20 LSB (one code)
     - -11.57 LSB

The added noise at the row limit is 0.224 LSB rms, and the noise bench's own
tt figure (106.4 uV at the comparator over 0.952) is 0.095 LSB. In the noisy
run one code of 24 moved against the behavioural codes, 0.040 LSB^2 of
excess. A behavioural model of the same 24 inputs with Gaussian input noise
(400 trials, fixed seed) gives one flip or more in 25.5 % of trials at
0.095 LSB and in 76 % at the row limit, so one run of 24 samples agrees with
both and cannot check the addition. Eleven codes moved up by one and none
down, and the bootstrap supply drew 21.0 uW against 15.5 uW. Zero-mean
noise would move about two codes, in both directions, so most of the change
is probably the numerics of the 100 ps breakpoints that the sources add. A
run with the sources at zero would separate the two and has not been made.
The noisy run took 2738 s of CPU against 745 s.

Power
-----

Power is the mean power of each source over the 24 measured conversions. A
source that takes current in would count as zero. VCM delivered current in
every run here. Figures of the CI at 18cdf2b; the hand figure is described
below.

.. list-table::
   :header-rows: 1

   * - run
     - VDD
     - bootstrap VDD
     - VREF
     - VCM
     - power
     - hand figure
   * - tt
     - 97.7 uW
     - 14.5 uW
     - 128.7 uW
     - 5.1 uW
     - 245.9 uW
     - 141.7 uW
   * - ss_cold
     - 77.7 uW
     - 11.2 uW
     - 115.4 uW
     - 6.2 uW
     - 210.5 uW
     - 128.1 uW
   * - ff_hot
     - 166.6 uW
     - 19.2 uW
     - 172.3 uW
     - 4.7 uW
     - 362.8 uW
     - 156.0 uW
   * - tt, 10 MS/s
     - 192.5 uW
     - 28.0 uW
     - 254.3 uW
     - 10.1 uW
     - 484.9 uW
     - 283.3 uW

The power row fails at ff_hot by 62.8 uW. It stands on ``signoff/pending``
under ``sar10:spec:*``, and the power study of the next step takes it up.

The hand figure (``make check-power-hand``, ``alrun/checks/power_hand.py``)
is the VREF energy of the 24 converted inputs in the logic model's own
sequence, 676 Cu VREF^2 a conversion at tt (97.3 uW), where a single first
pattern would give about 439, plus C V^2 f of the gates of the comparator
(24.1 um2 of gate outside the input pair and the tail, 11 comparisons a
conversion, 15.8 uW) and of the switch drivers (477 um2 outside the
bootstrapped input switches, once a conversion, 28.6 uW), at 8.32 fF/um2.
At tt the bench reads 1.74 times the hand figure (``make check-power-hand``
in CI, which requires a factor of 2 or less). By source, VREF reads 1.32 times its hand figure and VDD 2.2
times, so the VDD side of the hand figure, a gate-capacitance count, misses
most. At ff_hot the ratio is 2.33, about 90 to 130 uW of it leakage of the
LVT switches (``doc/conversions.rst``).

Device bypass
-------------

The deck runs with ``.options bypass=1``, under which ngspice skips the model
of a transistor whose terminal voltages have not moved since the last
iteration. On a deck of three conversions at tt it gave the same codes with
the same Newton iterations (20285 against 20188) and cut the device load time
from 91.4 to 53.3 s. On the short form with the CI's headers outside CI it
gave every tt code unchanged and the power 0.4 % lower (245.94 against 246.91
uW), with VDD, VREF and VCM within 0.7 % but the bootstrap supply 6.1 % lower
(14.56 against 15.51 uW), and at ss_cold the codes of the CI run at 039a17e
and the power 0.7 % lower (210.63 against 212.22 uW). In the clean-clone CI
at 6c79e27 the tt run converted sample 14 to 618 where every run outside CI
gave 619, 57.71 against 58.82 dB.

CPU time
--------

Each short-form run took 12 to 14 minutes of CPU with the clocked logic
model (745, 818 and 745 s at tt, ss_cold and ff_hot and 722 s at 10 MS/s,
``/usr/bin/time``, with every core of the machine busy). The first tt run
with an analog clock source took 1169 s. A deck of three conversions took 159 s
of CPU with the analog clock and 98 s with the clocked model, with 5523 and
4542 accepted timepoints. Raising ``trtol`` to 20 and 50, or abstol to 1e-10
A and vntol to 1e-5 V, moved neither the timepoints nor the CPU time, and
Gear integration took 222 s. About 20 s of each run goes to expanding the
kit's subcircuits.
