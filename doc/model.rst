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
   * - kT/C
     - one seeded sample of kT/C for each of Cs1, Cs2 and Cd2 in each phase, at the corner's
       temperature
     - none, the capacitor values
   * - Op-amp noise
     - seeded coloured noise added to int1's input in phi2
     - ``.noise`` of the first op-amp as a follower, 0.1 Hz to 100 MHz

The comparator decides with a threshold that moves by half its hysteresis after each
decision. Its staircase has 0.1 mV steps within 1 mV of VCM, so offsets and hysteresis
below that are read as 0.05 mV and 0.1 mV. Near the threshold a decision can depend on
the one before. The bench reports the width of that band (0.4 mV at ff, −20 °C) and the
model leaves it out.

The op-amp noise is an estimate, because ngspice has no periodic noise analysis. Below
half the clock rate the samples follow the follower's input-referred spectrum, flicker
included. Above it, the follower's output noise is integrated to 100 MHz and folded into a
flat floor, scaled by the ratio of the loop's unity-gain frequency to the op-amp's, because
the integrator's loop is narrower than the follower's. At tt on the extracted core the
folded part is about 12 µVrms of the 12.8 µVrms in band, kT/C 3.0 µVrms and the op-amp's
in-band noise 3.1 µVrms. The folded part is about twice the hand estimate of the op-amp's
sampled thermal noise, (4/3)·kT/Cc·β·(1 + gm3/gm1), so the stretch row noise (10 µVrms)
is missed at every corner.

Not modelled: the gain's change with the output level, ota2's noise, charge injection and
clock feedthrough of the switches, the switches' own time constants, and the source
impedance of the references and of VCM. The sndr bench runs at the corners without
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

From the sndr bench at each corner in the clean-clone CI run of revision 32123eb, with
core extracted from the drawn layout and the other blocks from their schematics. The
figures are the model's. The run times are from earlier ``signoff sim`` runs of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, −6 dBFS
     - SNDR, −20 dBFS
     - Noise in band
     - Largest tone
     - Run time
   * - tt 1.20 V 25 °C
     - 78.4 dB
     - 64.4 dB
     - 12.8 µVrms
     - −93.3 dBc
     - 62 s
   * - ss 1.08 V 85 °C
     - 77.5 dB
     - 63.5 dB
     - 14.2 µVrms
     - −92.2 dBc
     - 67 s
   * - ss 1.08 V −20 °C
     - 79.2 dB
     - 65.2 dB
     - 11.7 µVrms
     - −94.0 dBc
     - 70 s
   * - ff 1.32 V −20 °C
     - 78.9 dB
     - 64.9 dB
     - 12.1 µVrms
     - −94.1 dBc
     - 58 s

The run times are wall times on a loaded machine at a lower priority. The block
simulations take 50 to 63 s of them and the two model runs about 5 s each. On the
schematics at tt the bench gives 77.7 dB and 13.9 µVrms in 23 s.
