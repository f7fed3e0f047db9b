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

The figures come from the real-number model with its default parameters, because
model/parameters_tt.txt did not exist yet. The model's default CONVERSION is zero, which keeps
every line at its reset level, so the scene takes a nominal 40 mV/fC (a 20 fF junction and a
follower gain near 0.8) and sets it on the model. The defaults also make the model ideal, with
no noise and no nonlinearity, and every pair then equals GAIN_HIGH times the selected swings
exactly. The PSNR is therefore that of the reconstruction alone at ratio 0.5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - PSNR, peak 400 mV
     - 29.94 dB
   * - largest swing
     - 280.5 mV
   * - brightest photocurrent
     - 0.905 nA
   * - pair span
     - 7750 ns
   * - worst pair against Phi times the swings
     - 0.0000 mV
   * - run time, one core
     - 75 s

The run was ``make scene`` (``python3 -m measure.scene --out build/scene``) on the model with
its defaults, which also writes the picture below and a summary into build/scene. Once the model's bench writes
model/parameters_tt.txt, ``make scene`` passes it to the model, and the PSNR above must be
recorded again from that run.

.. figure:: scene.png

   The scene's swings and their OMP reconstruction, from ``make scene`` on the real-number
   model with its default parameters.
