Scene through the model
=======================

``make scene`` runs a synthetic 32x32 image through the sequencer RTL and the real-number
model at compression ratio 0.5 and rebuilds it by orthogonal matching pursuit. It is a record
with no limit and is not part of CI.

Scene
-----

The image is a lit bowel wall drawn from ``numpy.random.default_rng(20260)``: the lamp's
falloff, a dark lumen, the shadowed edge of a fold, three polyps and a small glint. Its
brightness runs from 0.10 to 1. Every 4x4 block is one frame, taken in raster order, and pixel
i of a block sits at row i // 4 and column i % 4, so that select bit i reads it.

Brightness is turned into photocurrent by one scale for the whole image. The brightest pixel's
line falls 380 mV below its reset level by the last sample of the signal pass, so every line
stays inside the 400 mV full scale of the high range with the drift through both passes
included. The frame's timing for this comes from a dark block that is run first.

Measurement
-----------

The testbench (model/scene_harness.sv) drives lucentblock_model from lucentblock_logic. For
each block it loads the sixteen photocurrents while asleep with start pending, releases
power_down, and runs WAKE, the reset pass, 32 clocks of INTEGRATE and the signal pass, in the
high range with seed 0xACE1 for every block. It prints vout when valid falls, together with
the sixteen lines as sample ended. All 64 frames run in one Icarus run.

Measurement k of a block is the reset-pass vout minus the signal-pass vout, divided by the
model's GAIN_HIGH (1/16 by default). The eight rows of the seed form the 8x16 matrix Phi, so a
block gives y = Phi x for its sixteen swings x. The reference image is each pixel's line
change between the two samples of a pair, averaged over the eight pairs.

Reconstruction
--------------

Each block is rebuilt in the orthonormal 2-D DCT-II of the 4x4 block. scikit-learn's
OrthogonalMatchingPursuit takes three atoms (no intercept, no randomness) on the columns of
Phi times the basis, scaled to unit norm. Three atoms stay well under half of the eight
measurements, the usual bound for a stable recovery. The PSNR is taken over all
1024 pixels against the reference swings, with the 400 mV full-scale swing of the high range
as the peak.

Result
------

The figures come from ``make scene`` on the real-number model with the parameters in
model/parameters_tt.txt, which ``make model-parameters`` wrote from the model bench's block runs
at tt (1.8 V, 27 C, OTA and capacitor array extracted, the other blocks from schematics). That
file is noiseless for the bench's comparison with the transistors; the scene switches the
model's sampled noise on (NOISE_ON = 1, seed 1), so every held value carries the noise that the
bench's .noise runs gave (118 uV rms for one held value in the high range). The pairs also carry the model's
pedestal, the branch polynomial and the lines' lag, which is why the worst pair differs from
GAIN_HIGH times the selected swings by 1.3 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - PSNR, peak 400 mV
     - 29.35 dB
   * - largest swing
     - 280.4 mV
   * - brightest photocurrent
     - 0.898 nA
   * - pair span
     - 7750 ns
   * - worst pair against GAIN_HIGH times Phi times the swings
     - 1.34 mV
   * - run time, one core
     - 40 s

An earlier run of the same scene on the model's ideal defaults (no noise, no nonlinearity, a
nominal 40 mV/fC) gave 29.94 dB, so nearly all of the loss is the reconstruction's own at ratio
0.5 with three atoms, and the analog chain costs about 0.5 dB.

.. figure:: scene.png

   The scene's swings and their OMP reconstruction, from ``make scene`` on the real-number
   model with the tt parameters and its sampled noise.
