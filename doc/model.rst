Modulator model
===============

The model in ``model/loop.py`` runs the loop one clock at a time, with the states
normalised to VREF = 0.3 V. Both integrators are delaying and non-inverting, so the ideal
loop is x1 ← x1 + a1(u − v), x2 ← x2 + a2·x1 − 2·a1·a2·v and v = sign(x2), with
a1 = Cs1/Ci1 = 0.25, a2 = Cs2/Ci2 = 0.25 and 2·a1·a2 = Cd2/Ci2 = 0.125. Each clock is two
functions, one a phase. In ``phi1`` (sampling) the comparator decides on x2, Cs1 takes the
input, Cs2 takes x1 and Cd2 takes VCM. In ``phi2`` (integrating) both integrators take
their charge and the reference that the decision picks. 2^20 clocks take about 5 s on one
core.

Errors and their sources
------------------------

Every parameter comes from a block simulation at the corner (``benches/blocks.py``),
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under signoff and from the schematics
at tt otherwise. The op-amps are simulated with the ota bench's integrating-phase loads,
and the bias at code 8, as in the modulator benches. The results go to
``model_parameters.json`` in the run folder, and the model reads that file back. A
missing or incomplete file stops the bench.

.. list-table::
   :header-rows: 1

   * - Error
     - How the model applies it
     - Block simulation
   * - Finite gain
     - charge conservation with the summing node at Vos − x/A0, so x' = (hold·x + charge)/gain,
       using the feedback factor β of the phi2 load
     - A0 at 100 Hz and β = v(sum)/v(out), AC of the op-amp in unity feedback
   * - Settling
     - linear settling of each phase's step over 1.9 us with the closed-loop time
       constant. A step whose fastest linear rate exceeds the slew rate slews first, then
       settles exponentially.
     - unity-gain frequency of the loop (phi2) and of the op-amp (phi1, scaled by Ci1's
       feedback factor), slew rates from 20 % to 80 % of a 0.4 V follower step, each way
   * - Offsets
     - added to the input of each integrator in phi2, and to the comparator's threshold
     - follower operating point; comparator decisions on a rising and a falling input
       staircase about VCM
   * - kT/C of Cs2 and Cd2
     - one seeded sample of kT/C for each of Cs2 and Cd2 in each phase, at the corner's
       temperature
     - none, the capacitor values
   * - int1's noise
     - a seeded sequence for each phase, added to int1's input, with the aliased spectrum
       of the voltage across Cs1. In phi2 the clock takes the sequence of the reference
       bit it decided.
     - ``.noise`` of int1's phi1 network and of its phi2 network with either reference
       bit, 0.1 Hz to 3 GHz

The comparator decides with a threshold that moves by half its hysteresis after each
decision. Its staircase has 0.1 mV steps within 1 mV of VCM, so offsets and hysteresis
below that are read as 0.05 mV and 0.1 mV. Near the threshold a decision can depend on
the one before. The bench reports the width of that band (0.4 mV at ff, −20 °C) and the
model leaves it out.

int1's noise is an estimate, because ngspice has no periodic noise analysis. Each phase is
simulated as a network held at DC: the int1 cell itself with its switch controls at the
phase's levels, VIN, VCM and the references through the modulator bench's source
impedances, IB2 into a diode and x1 loaded by int2's sampling switches, Cs2 and the route.
The deck adds one element to its copy of the cell, a 1 TH inductor from the op-amp's output
to its summing node, so that the op-amp has an operating point with x1 at VCM. An
inductor carries the input pair's gate current without a drop and is noiseless. The
noise output is the voltage across Cs1 (the nets of its instance ``XCS1``), so the charge
it leaves, divided by Cs1's charge per volt of input, is that voltage. A later change of
int1's capacitors or switches is followed by the deck as long as the instances ``XCS1``
and the one of core keep their names.

The charge on Cs1 at the end of a phase is a sample of that voltage. Its variance is the
whole spectrum integrated (``model/folding.py``, power law between the points), and the
sweep must have fallen off at its end: the tail past the last point, taken as falling as
1/f², may hold at most 1 % of the variance, or the bench stops. Sampled at 256 kHz, the
spectrum at f below 128 kHz becomes S(f) plus S(k·fs − f) and S(k·fs + f) for every
k ≥ 1. The in-band part is that aliased spectrum from 0.5 to 250 Hz. For a white spectrum
much wider than fs it is the variance times 2·249.5/fs, and for a single pole it matches
the closed form S0·(π·fc/fs)·sinh(2π·fc/fs)/(cosh(2π·fc/fs) − cos(2π·f/fs)) (both in
``tests/test_folding.py``). The model draws each phase's samples with that aliased
spectrum, shaped from seeded white samples, so the per-sample variance, the folded floor
and the op-amp's flicker in band all come out as ``.noise`` gives them. The phi2 sequences
of the two reference bits are shaped from the same white samples, so the flicker they
share stays one source when the decision switches between them.

ngspice prints every device's noise when ``.noise`` is given a points-per-summary count,
and writes each as a vector of the noise plot, for a device and for each of its noise
sources. The bench writes the plot as an ASCII raw file and adds the squares of the
devices' own vectors: those inside core are the op-amp's share and the rest the
switches', the capacitors' series resistance and the sources'. The bench checks that the
devices add up to the whole within 1 %.

The sndr bench prints int1's parts in band, input-referred, from the phi2 network of the
worse reference bit (the larger in-band total) and from the phi1 network:

.. list-table::
   :header-rows: 1

   * - Figure
     - Contents
   * - noise_opamp_band_uvrms
     - the op-amp's spectrum inside the band, flicker included
   * - noise_opamp_folded_uvrms
     - the op-amp's spectrum folded into the band from around multiples of 256 kHz
   * - noise_switches_uvrms
     - phi2's switches, capacitor series resistance and sources, in band and folded
   * - noise_phi1_uvrms
     - the whole phi1 network (S1, S4 and Cs1's kT/C), in band and folded
   * - noise_int1_uvrms
     - the root sum of squares of the four
   * - noise_phi2_refp_uvrms, noise_phi2_refn_uvrms
     - the in-band total of each reference bit's phi2 network
   * - noise_phi2_refp_sample_uvrms, noise_phi2_refn_sample_uvrms, noise_phi1_sample_uvrms
     - the rms of one sample

noise_uvrms is the model's in-band noise with the tone, which adds the quantisation noise,
Cs2's and Cd2's kT/C behind the first integrator, and int1's noise with both bits as the
decisions pick them. With 2^20 clocks it is read to a few percent.

Not modelled: the gain's change with the output level, ota2's noise, charge injection and
clock feedthrough of the switches, and the switches' own time constants and the source
impedance of the references and of VCM in the settling. Their noise is in int1's
networks. The sndr bench runs at the corners without
mismatch.

The sndr bench
--------------

``benches/sndr.py`` runs the block simulations and then the model for 2^20 clocks of a
sine at the FFT bin nearest 50 Hz (50.049 Hz), so that the Blackman-Harris window's side
lobes leave the band clean, at −6 dBFS and at −20 dBFS with seed 1. The windowed mean is
taken out. The signal is the tone's main lobe (±5 bins), and SNDR holds every other bin
from 0.5 to 250 Hz. The noise is the band without the tone's and its harmonics' lobes,
spread over the whole band. The largest tone is the largest harmonic or the largest
lobe-wide sum elsewhere in the band.

The dc bench runs the same block simulations and the model at its own DC input (64
warm-up and 512 counted clocks) before its transient, and prints the difference of the
two densities as ``model_delta_pct``.

Results
-------

From ``signoff sim signoff/meissa.toml sndr`` at each corner on revision 2a5a29c, with
core extracted from the drawn layout and the other blocks from their schematics. The
figures are the model's, and int1's noise is an estimate from ``.noise``. The four corners
ran one after the other on one core in 10.0 minutes of wall time, 112 to 175 s of block
simulations and 9 to 15 s of model each, beside another simulation on the machine. The
three ``.noise`` runs of int1 take about 13 s each of the block simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, −6 dBFS
     - SNDR, −20 dBFS
     - Noise in band
     - Largest tone
   * - tt 1.20 V 25 °C
     - 80.1 dB
     - 66.1 dB
     - 10.5 µVrms
     - −95.1 dBc
   * - ss 1.08 V 85 °C
     - 80.1 dB
     - 66.1 dB
     - 10.5 µVrms
     - −94.4 dBc
   * - ss 1.08 V −20 °C
     - 81.6 dB
     - 67.6 dB
     - 8.9 µVrms
     - −95.8 dBc
   * - ff 1.32 V −20 °C
     - 80.2 dB
     - 66.2 dB
     - 10.4 µVrms
     - −95.5 dBc

int1's parts in the same runs, in µVrms in band, input-referred, with phi2 from the VREFN
bit, the worse one at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Op-amp in band
     - Op-amp folded
     - phi2 switches
     - phi1
     - int1
     - phi2 a sample, VREFP / VREFN
   * - tt 1.20 V 25 °C
     - 3.17
     - 10.58
     - 1.42
     - 2.06
     - 11.33
     - 218 / 243 µV
   * - ss 1.08 V 85 °C
     - 3.78
     - 10.25
     - 1.68
     - 2.23
     - 11.27
     - 214 / 236 µV
   * - ss 1.08 V −20 °C
     - 3.05
     - 8.66
     - 1.40
     - 1.85
     - 9.47
     - 183 / 200 µV
   * - ff 1.32 V −20 °C
     - 2.69
     - 10.36
     - 1.32
     - 1.97
     - 10.96
     - 224 / 237 µV

The model's noise sits a little below int1's parts, because the loop takes the quieter
VREFP network in about half the clocks. With the follower fold (the same bench on
eaf9802) the noise in band was 12.8, 14.2, 11.7 and 12.1 µVrms and the SNDR at −6 dBFS
78.4, 77.5, 79.2 and 78.9 dB in the order of the table. The stretch row noise (10 µVrms)
is still missed at tt, at ss 85 °C and at ff, where the op-amp's folded thermal noise
alone is above 10 µVrms. Run outside signoff on the schematics at tt, the bench gives 79.5 dB and
11.3 µVrms in 47 s of wall time.
