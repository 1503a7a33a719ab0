"""Measurements on simulated waveforms: bitstreams, loop responses, PSRR."""

import math
import pathlib
import re

import numpy as np

FULL_SCALE = 0.3
SPAN = 1.0


def finite_vector(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: expected a non-empty 1-D sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: {int(np.sum(~np.isfinite(array)))} values are not finite")
    return array


def bit_vector(bits):
    array = finite_vector(bits, "bits")
    stray = np.flatnonzero((array != 0.0) & (array != 1.0))
    if stray.size:
        raise ValueError(f"bits: {stray.size} values are neither 0 nor 1, first {array[stray[0]]!r} at {stray[0]}")
    return array


def is_number(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, (bool, np.bool_))


def positive(value, what):
    if not (is_number(value) and math.isfinite(value) and value > 0):
        raise ValueError(f"{what} must be a positive finite number, got {value!r}")
    return float(value)


def whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{what} must be an integer of at least {least}, got {value!r}")
    return int(value)


# bitstreams

def density(bits):
    """Share of ones in a 0/1 sequence."""
    return float(np.mean(bit_vector(bits)))


def bits_from_levels(levels, vdd):
    """Comparator output voltages to 0/1 at half supply.

    A level strictly between 20 % and 80 % of vdd is an undecided bit and raises.
    """
    vdd = positive(vdd, "vdd")
    array = finite_vector(levels, "levels")
    undecided = np.flatnonzero((array > 0.2 * vdd) & (array < 0.8 * vdd))
    if undecided.size:
        first = undecided[0]
        raise ValueError(f"{undecided.size} undecided levels, first {array[first]:.3f} V at sample {first} "
                         f"(vdd {vdd:.3f} V)")
    return (array > 0.5 * vdd).astype(np.int8)


def ideal_density(vin, full_scale=FULL_SCALE):
    """Density that an input vin (volts about VCM) should give: 0 at -full_scale, 1 at +full_scale."""
    full_scale = positive(full_scale, "full_scale")
    return 0.5 + np.asarray(vin, dtype=float) / (2.0 * full_scale)


def density_error_pct(density, vin, full_scale=FULL_SCALE):
    """|density - ideal density of vin| in % of the full-scale span.

    vin is in volts about VCM and must lie within +-full_scale.
    """
    full_scale = positive(full_scale, "full_scale")
    if not (is_number(density) and 0.0 <= density <= 1.0):
        raise ValueError(f"density must lie in 0..1, got {density!r}")
    if not (is_number(vin) and math.isfinite(vin) and abs(vin) <= full_scale):
        raise ValueError(f"vin must lie within +-{full_scale} V of VCM, got {vin!r}")
    return abs(float(density) - float(ideal_density(vin, full_scale))) / SPAN * 100.0


def density_difference_pct(first, second):
    """|first - second| of two bitstream densities in % of the full-scale span."""
    for value, what in ((first, "first"), (second, "second")):
        if not (is_number(value) and 0.0 <= value <= 1.0):
            raise ValueError(f"{what} density must lie in 0..1, got {value!r}")
    return abs(float(first) - float(second)) / SPAN * 100.0


# decimation

def sinc3_kernel(ratio):
    box = np.ones(ratio) / ratio
    return np.convolve(np.convolve(box, box), box)


def sinc3_ends(size, ratio=64, stride=None):
    """Indices of the inputs after which sinc3_decimate gives its outputs, for size inputs.

    Outputs fall after each whole block of ratio inputs, or after every stride-th
    input when stride is given (1 gives the filter's output at every clock).
    Those whose impulse response (3 * ratio - 2 long) still reaches before the
    first input are dropped.
    """
    ratio = whole(ratio, "ratio", 1)
    stride = ratio if stride is None else whole(stride, "stride", 1)
    size = whole(size, "size", 0)
    ends = np.arange(ratio - 1, size, stride)
    ends = ends[ends >= 3 * ratio - 3]
    if ends.size == 0:
        raise ValueError(f"{size} samples give no settled output at ratio {ratio}, stride {stride} "
                         f"(too few, or fewer than the filter's {3 * ratio - 2})")
    return ends


def sinc3_decimate(samples, ratio=64, stride=None):
    """Third-order CIC decimation with unity DC gain, at the outputs that sinc3_ends gives.

    By default one output per ratio inputs, of which the first two are dropped
    for ratio >= 3.
    """
    array = finite_vector(samples, "samples")
    ends = sinc3_ends(array.size, ratio, stride)
    filtered = np.convolve(array, sinc3_kernel(ratio))
    return filtered[ends]


def worst_deviation_pct(bits, ideal_density, ratio=64, delay=0, stride=None):
    """Worst |decimated bitstream - decimated ideal density| in % of span.

    The bitstream is moved delay samples earlier, to undo the loop's own delay,
    before both are decimated alike (stride as for sinc3_decimate).
    """
    bits = bit_vector(bits)
    ideal = finite_vector(ideal_density, "ideal_density")
    if bits.size != ideal.size:
        raise ValueError(f"bits ({bits.size}) and ideal_density ({ideal.size}) differ in length")
    delay = whole(delay, "delay", 0)
    if delay >= bits.size:
        raise ValueError(f"delay {delay} leaves no samples of {bits.size}")
    if delay:
        bits = bits[delay:]
        ideal = ideal[:-delay]
    difference = sinc3_decimate(bits, ratio, stride) - sinc3_decimate(ideal, ratio, stride)
    return float(np.max(np.abs(difference))) / SPAN * 100.0


# waveforms

def sample_at(times, values, instants):
    """Linear interpolation of a waveform at given instants, all inside it."""
    times = finite_vector(times, "times")
    values = finite_vector(values, "values")
    instants = finite_vector(instants, "instants")
    if times.size != values.size:
        raise ValueError(f"times ({times.size}) and values ({values.size}) differ in length")
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise ValueError("times must be at least two non-decreasing points")
    outside = np.flatnonzero((instants < times[0]) | (instants > times[-1]))
    if outside.size:
        raise ValueError(f"{outside.size} instants fall outside {times[0]:.6g} .. {times[-1]:.6g} s, "
                         f"first {instants[outside[0]]:.6g} s")
    return np.interp(instants, times, values)


def strobe_times(first, period, count):
    """The instants first + k * period for k = 0 .. count - 1."""
    if not (is_number(first) and math.isfinite(first)):
        raise ValueError(f"first must be a finite time, got {first!r}")
    period = positive(period, "period")
    count = whole(count, "count", 1)
    return float(first) + period * np.arange(count)


# loop response

def ugf_pm(freq_hz, loop_gain):
    """Unity-gain frequency and phase margin of a complex open-loop response.

    freq_hz must increase.  The UGF is the first fall of |H| through 1,
    interpolated in log f and log |H|.  The phase is unwrapped from the lowest
    frequency and interpolated at the UGF the same way.

    Sign convention: when the low-frequency phase of H is near 0, H is the loop
    gain with the feedback's inversion left out, and the margin is the distance
    of its phase from -180 deg (180 + phase).  When it is near +-180 deg, the
    inversion is inside H, so we take -H and proceed alike.  A low-frequency
    phase within 15 deg of +-90 deg cannot be told apart and raises, as do a
    low-frequency gain below 1, no crossing and non-finite values.
    """
    freq = finite_vector(freq_hz, "freq_hz")
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != freq.shape:
        raise ValueError(f"freq_hz {freq.shape} and loop_gain {gain.shape} differ in shape")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop_gain has values that are not finite")
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq_hz must be at least two positive, increasing frequencies")
    if np.any(gain == 0):
        raise ValueError("loop_gain has zeros")

    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        raise ValueError(f"low-frequency gain {magnitude[0]:.4g} is below 1")
    start = math.degrees(abs(np.angle(gain[0])))
    if 75.0 < start < 105.0:
        raise ValueError(f"low-frequency phase {start:.1f} deg is too near 90 deg to tell the loop's sign")
    if start >= 105.0:
        gain = -gain

    below = np.flatnonzero(magnitude < 1.0)
    if below.size == 0:
        raise ValueError(f"|H| never falls below 1 up to {freq[-1]:.4g} Hz")
    i = below[0] - 1
    log_freq = np.log(freq)
    log_gain = np.log(magnitude)
    share = log_gain[i] / (log_gain[i] - log_gain[i + 1])
    ugf = math.exp(log_freq[i] + share * (log_freq[i + 1] - log_freq[i]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_ugf = phase[i] + share * (phase[i + 1] - phase[i])
    return ugf, float(180.0 + phase_at_ugf)


def psrr_db(output_per_supply, signal_gain=1.0):
    """Input-referred PSRR, 20 log10(|signal_gain| / |output_per_supply|), in dB."""
    supply = complex(output_per_supply)
    signal = complex(signal_gain)
    for value, what in ((supply, "output_per_supply"), (signal, "signal_gain")):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise ValueError(f"{what} must be finite and non-zero, got {value!r}")
    return 20.0 * math.log10(abs(signal) / abs(supply))


# ngspice output

def read_wrdata(path):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) as name -> array.

    Names are kept as written.  A missing file, no data rows, rows of unequal
    length, repeated names or unreadable numbers raise.
    """
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names, rows = lines[0], lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names} (written without wr_singlescale?)")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} columns, the header {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(data, name):
    """One column of read_wrdata's result, matched without case; v(q) also finds q and q finds v(q)."""
    wanted = name.replace(" ", "").lower()
    bare = wanted[2:-1] if wanted.startswith("v(") and wanted.endswith(")") else wanted
    accepted = {bare, f"v({bare})"}
    found = [key for key in data if key.replace(" ", "").lower() in accepted]
    if len(found) != 1:
        raise ValueError(f"column {name!r}: {'none' if not found else 'several'} among {sorted(data)}")
    return data[found[0]]


def conversion_error(data, period, first, count, delay=0, ratio=64, full_scale=FULL_SCALE, stream="v(q)",
                     stream_first=None, stride=None):
    """Worst decimated deviation of a modulator run from its own input.

    data is read_wrdata's result holding time, the bitstream's column (v(q)
    unless stream names another), v(vin), v(vcm) and v(vdd).  VIN and VCM are
    strobed at first + k * period and the bitstream at stream_first + k *
    period (first unless given).  The bitstream is turned into bits against the
    mean supply and compared with the ideal density of vin - vcm after
    decimation (stride as for sinc3_decimate).  Returns a dict of error_pct,
    the number of bits and of decimated outputs, the density, the supply used,
    the bits themselves (bitstream), and what was judged: the lowest and
    highest decimated input in volts about VCM (judged_low_v, judged_high_v)
    and the instant at the centre of each judged output's response
    (judged_centres, the input's strobe there).
    """
    times = column(data, "time")
    instants = strobe_times(first, period, count)
    stream_instants = instants if stream_first is None else strobe_times(stream_first, period, count)
    vdd = float(np.mean(column(data, "v(vdd)")))
    levels = sample_at(times, column(data, stream), stream_instants)
    vin = sample_at(times, column(data, "v(vin)"), instants)
    vcm = sample_at(times, column(data, "v(vcm)"), instants)

    bits = bits_from_levels(levels, vdd)
    ideal = ideal_density(vin - vcm, full_scale)
    error = worst_deviation_pct(bits, ideal, ratio, delay, stride)

    # the input is decimated without the last delay strobes, as worst_deviation_pct does
    kept = bits.size - delay
    judged = sinc3_decimate((vin - vcm)[:kept], ratio, stride)
    ends = sinc3_ends(kept, ratio, stride)
    centres = instants[ends] - 1.5 * (ratio - 1) * period
    return {"error_pct": error, "bits": bits.size, "outputs": judged.size, "density": density(bits), "vdd": vdd,
            "bitstream": bits, "judged_low_v": float(judged.min()), "judged_high_v": float(judged.max()),
            "judged_centres": centres}


# loop health

# A change of Q this soon after a LAT rise is that decision. The comparator's row allows
# 50 ns for 1 mV, and a smaller input regenerates longer: at ss, 1.08 V, -20 C an x2 within
# 0.5 mV of VCM took 21 ns.
DECISION_WINDOW = 50e-9
X2_BEFORE = 30e-9
Q_AFTER = 100e-9
CLEAR_MARGIN = 0.02
SETTLE_BEFORE = 50e-9


def crossings(times, values, level, direction=0):
    """Instants where a waveform crosses level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both.
    """
    times = finite_vector(times, "times")
    values = finite_vector(values, "values")
    if times.size != values.size:
        raise ValueError(f"times ({times.size}) and values ({values.size}) differ in length")
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    keep = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.flatnonzero(keep)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def unexpected_changes(times, q, edges, start, stop, level):
    """Changes of Q through level between start and stop that fall outside the decision window after an edge."""
    changes = crossings(times, q, level)
    changes = changes[(changes >= start) & (changes <= stop)]
    after = changes[:, None] - np.asarray(edges)[None, :]
    return int(np.sum(~np.any((after >= 0) & (after <= DECISION_WINDOW), axis=1)))


def wrong_signs(times, q, difference, edges, level, margin):
    """Decisions at edges whose Q, 100 ns later, differs from the sign of difference 30 ns before.

    Only decisions where |difference| exceeds margin are judged.
    """
    before = sample_at(times, difference, np.asarray(edges) - X2_BEFORE)
    decided = sample_at(times, q, np.asarray(edges) + Q_AFTER) > level
    return int(np.sum((np.abs(before) > margin) & (decided != (before > 0))))


def decision_delays(times, q, qb, edges, level, limit=1e-6):
    """Time from each edge to the later of Q's and QB's crossings of level, for edges where Q changed.

    A change that is not complete within limit counts as limit.
    """
    times = finite_vector(times, "times")
    edges = np.asarray(edges)
    before = sample_at(times, q, edges - X2_BEFORE) > level
    after = sample_at(times, q, np.minimum(edges + limit, times[-1])) > level
    delays = []
    for edge in edges[before != after]:
        ends = []
        for wave in (q, qb):
            found = crossings(times, wave, level)
            found = found[(found >= edge) & (found <= edge + limit)]
            ends.append(found[0] - edge if found.size else limit)
        delays.append(max(ends))
    return np.array(delays)


def _lat_rises(data, vdd, first, count, least, spare):
    """Checked arguments, the time column and the comparator clock's rises of a modulator run.

    At least first + count + spare rises must be there; count must be least or more.
    """
    vdd = positive(vdd, "vdd")
    first = whole(first, "first", 1)
    count = whole(count, "count", least)
    times = column(data, "time")
    edges = crossings(times, column(data, "lat"), vdd / 2, +1)
    if edges.size < first + count + spare:
        raise ValueError(f"{edges.size} comparator clocks, {first + count + spare} needed")
    return vdd, first, count, times, edges


def loop_health(data, vdd, first, count):
    """Figures that show whether a modulator run's loop works, over count decisions.

    data is read_wrdata's result holding time, v(q), the comparator clock lat,
    x1, x2 and v(vcm) (names as column() finds them).  The decisions counted
    are the LAT rises first .. first + count - 1.  Returns

    - x1_swing_v, x2_swing_v: the largest |x - vcm| of the waveform between the
      first counted LAT rise and the one after the last, edge transients included;
    - x1_settled_v, x2_settled_v: the largest |x - vcm| at the ends of the
      phases, 50 ns before each LAT rise and fall in that span;
    - q_flips: changes of Q in that span that do not fall within 50 ns after a
      LAT rise;
    - wrong_decisions: decisions whose Q, 100 ns after LAT rises, differs from
      the sign of x2 - vcm 30 ns before, where that exceeds 20 mV.
    """
    vdd, first, count, times, edges = _lat_rises(data, vdd, first, count, 1, 1)
    counted = edges[first:first + count]
    start, stop = counted[0], edges[first + count]

    span = (times >= start) & (times <= stop)
    vcm = column(data, "vcm")
    swings = {name: float(np.max(np.abs(column(data, name)[span] - vcm[span]))) for name in ("x1", "x2")}
    falls = crossings(times, column(data, "lat"), vdd / 2, -1)
    ends = np.concatenate([counted[1:], [stop], falls[(falls > start) & (falls < stop)]]) - SETTLE_BEFORE
    settled = {name: float(np.max(np.abs(sample_at(times, column(data, name) - vcm, ends)))) for name in ("x1", "x2")}
    q = column(data, "q")
    return {"x1_swing_v": swings["x1"], "x2_swing_v": swings["x2"],
            "x1_settled_v": settled["x1"], "x2_settled_v": settled["x2"],
            "q_flips": unexpected_changes(times, q, edges, start, stop, vdd / 2),
            "wrong_decisions": wrong_signs(times, q, column(data, "x2") - vcm, counted, vdd / 2, CLEAR_MARGIN)}


def retimed_bits(data, vdd, first, count):
    """The decisions first .. first + count - 1 as Q gave them and as dout holds them, each as 0/1.

    data is read_wrdata's result holding time, v(q), lat, clk and dout.  Q is
    read 50 ns before the LAT rises first + 1 .. first + count, as for the
    bitstream of Q.  meissa_ctrl takes Q into dout at the clock's fall that
    follows a decision and holds it until the next fall, so decision k is read
    from dout 50 ns before the first clock fall after LAT rise k + 1.  Returns
    the two bit arrays, Q's first.
    """
    vdd, first, count, times, edges = _lat_rises(data, vdd, first, count, 1, 1)
    rises = edges[first + 1:first + 1 + count]
    falls = crossings(times, column(data, "clk"), vdd / 2, -1)
    after = np.searchsorted(falls, rises)
    if after[-1] >= falls.size:
        raise ValueError(f"no clock fall after LAT rise {first + count}")
    q = bits_from_levels(sample_at(times, column(data, "q"), rises - SETTLE_BEFORE), vdd)
    dout = bits_from_levels(sample_at(times, column(data, "dout"), falls[after] - SETTLE_BEFORE), vdd)
    return q, dout


TRIM_PINS = ("trim3", "trim2", "trim1", "trim0")


def trim_code(data, vdd, start, stop):
    """The code that the trim pins hold from start to stop, TRIM3 the most significant bit.

    data is read_wrdata's result holding time and the four pins.  Every sample
    of a pin in that span must be a clear level (bits_from_levels) and the same
    as the others; a pin between levels, or one that changes, raises.
    """
    vdd = positive(vdd, "vdd")
    times = column(data, "time")
    span = (times >= start) & (times <= stop)
    if not np.any(span):
        raise ValueError(f"no samples between {start:.6g} and {stop:.6g} s")
    code = 0
    for pin in TRIM_PINS:
        levels = bits_from_levels(column(data, pin)[span], vdd)
        if np.any(levels != levels[0]):
            change = times[span][np.flatnonzero(levels != levels[0])[0]]
            raise ValueError(f"{pin} changes at {change:.6g} s, between {start:.6g} and {stop:.6g} s")
        code = 2 * code + int(levels[0])
    return code


def integrator_steps(data, vdd, first, count, settle=50e-9):
    """Per-cycle steps of x1 and x2 fitted to the loop's difference equations.

    x1, x2 and Q are read settle before each LAT rise first .. first + count.
    With s = +1 for a decision of 1 and -1 for 0, the steps over each cycle are
    fitted as dx1 = c0 + c1 s and dx2 = d0 + d1 x1 + d2 s (x1 about vcm, as
    int2 samples it), by least squares.  Returns the coefficients in volts (d1
    as a ratio) and the rms residual of each fit.
    """
    vdd, first, count, times, edges = _lat_rises(data, vdd, first, count, 4, 2)
    reads = edges[first:first + count + 2] - settle
    vcm = column(data, "vcm")
    x1 = sample_at(times, column(data, "x1") - vcm, reads)
    x2 = sample_at(times, column(data, "x2") - vcm, reads)
    sign = np.where(bits_from_levels(sample_at(times, column(data, "q"), reads[1:]), vdd) > 0, 1.0, -1.0)
    sign = sign[:count]

    ones = np.ones(count)
    first_fit, first_residual = np.linalg.lstsq(np.column_stack([ones, sign]), np.diff(x1)[:count], rcond=None)[:2]
    second_fit, second_residual = np.linalg.lstsq(np.column_stack([ones, x1[:count], sign]), np.diff(x2)[:count],
                                                  rcond=None)[:2]
    rms = [float(np.sqrt(residual[0] / count)) if residual.size else 0.0
           for residual in (first_residual, second_residual)]
    return {"x1_offset_v": float(first_fit[0]), "x1_bit_v": float(first_fit[1]),
            "x2_offset_v": float(second_fit[0]), "x2_x1_gain": float(second_fit[1]),
            "x2_bit_v": float(second_fit[2]), "x1_residual_v": rms[0], "x2_residual_v": rms[1]}


# two-stage op-amp compensation

def subckt_lines(text, cell):
    """The logical lines of one .subckt in a netlist, continuations joined, comments dropped.

    The first line is the .subckt line itself.  A missing or unterminated
    subcircuit raises.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if body is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = [line]
        elif body is not None:
            if keyword == ".ends":
                return body
            body.append(line)
    raise ValueError(f"subcircuit {cell!r} {'has no .ends' if body else 'not found'} in the netlist")


def instances_between(text, cell, first_net, second_net, kind):
    """Names of the instances of subcircuit kind that sit between two nets of a cell, either way round."""
    wanted = {first_net.lower(), second_net.lower()}
    if len(wanted) != 2:
        raise ValueError(f"the two nets must differ, got {first_net!r} twice")
    found = []
    for line in subckt_lines(text, cell)[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 4 and words[0][0].lower() == "x" and words[3].lower() == kind.lower() \
                and {words[1].lower(), words[2].lower()} == wanted:
            found.append(words[0])
    return found


def mos_fingers(text, cell, model, gate, end, other_end):
    """Names of the kit MOS instances of a cell with the given gate and channel nets.

    model is nmos or pmos; the channel's ends may be either way round.  Every
    finger that an extraction drew as a device of its own is returned.
    """
    wanted = sorted([end.lower(), other_end.lower()])
    names = []
    for line in subckt_lines(text, cell)[1:]:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) == 6 and words[0][0] == "x" and words[5] == f"sg13_lv_{model.lower()}" \
                and words[2] == gate.lower() and sorted([words[1], words[3]]) == wanted:
            names.append(words[0])
    return names


def pole_zero(gm6, rc, cc, c1, cl, gl=0.0):
    """Nulling-resistor zero, load pole and their ratio for a two-stage Miller op-amp.

    The zero sits at 1 / (2 pi Cc (Rc - 1/gm6)) and the load pole at a1 / (2 pi a2),
    both in Hz, from the s and s^2 terms of the two-node determinant:
    a1 = gm6 Cc + GL (C1 + Cc) and a2 = C1 CL + Cc (C1 + CL) + Rc Cc GL C1, where GL
    is the load's conductance (0 for a plain capacitor, which leaves
    gm6 Cc / (2 pi (C1 CL + Cc (C1 + CL)))).  The first stage's output conductance
    is left out.  An Rc at or below 1/gm6 puts the zero in the right half plane
    and raises.
    """
    gm6, rc, cc, c1, cl = (positive(value, name) for value, name in
                           ((gm6, "gm6"), (rc, "rc"), (cc, "cc"), (c1, "c1"), (cl, "cl")))
    if not (is_number(gl) and math.isfinite(gl) and gl >= 0):
        raise ValueError(f"gl must be a finite conductance of at least 0, got {gl!r}")
    if rc * gm6 <= 1.0:
        raise ValueError(f"Rc gm6 = {rc * gm6:.3g} puts the zero in the right half plane")
    zero = 1.0 / (2.0 * math.pi * cc * (rc - 1.0 / gm6))
    pole = (gm6 * cc + gl * (c1 + cc)) / (2.0 * math.pi * (c1 * cl + cc * (c1 + cl) + rc * cc * gl * c1))
    return zero, pole, zero / pole


def load_reading(frequency, admittance, target):
    """Conductance (S) and capacitance (F) of a load admittance at one frequency of its sweep.

    G = Re Y and C = Im Y / (2 pi f) are interpolated in log f.  A target outside
    the sweep, a capacitance at or below zero, or a conductance below zero beyond
    the solver's rounding raises.
    """
    frequency = finite_vector(frequency, "frequency")
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise ValueError(f"admittance: expected {frequency.size} finite values beside the frequencies")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be at least two positive, rising points")
    target = positive(target, "target frequency")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    conductance = float(np.interp(np.log(target), np.log(frequency), admittance.real))
    capacitance = float(np.interp(np.log(target), np.log(frequency), admittance.imag / (2 * math.pi * frequency)))
    if capacitance <= 0:
        raise ValueError(f"load capacitance {capacitance:.4g} F at {target:.4g} Hz is not positive")
    if conductance < -1e-6 * 2 * math.pi * target * capacitance:
        raise ValueError(f"load conductance {conductance:.4g} S at {target:.4g} Hz is negative")
    return max(conductance, 0.0), capacitance


def load_pole(gm6, rc, cc, c1, frequency, admittance, tolerance=1e-6, limit=60):
    """Zero and load pole with the load read at the pole itself.

    At each frequency of the sweep the pole is recomputed (pole_zero) from the
    load's conductance and capacitance read there.  Low in the sweep it lies
    above the frequency; the load pole is the lowest frequency where the two
    meet.  That point is bracketed between two sweep points and bisected in
    log f until the bracket is narrower than tolerance, relative.  Plain
    iteration from below ends at the same point, but creeps where a series
    resistor's corner lies near it.  No meeting point in the sweep, or a bracket
    still too wide after limit steps, raises.  Returns zero, pole, ratio, and
    the load's conductance and capacitance at the pole.
    """
    tolerance = positive(tolerance, "tolerance")
    limit = whole(limit, "limit", 1)

    def excess(frequency_hz):
        conductance, capacitance = load_reading(frequency, admittance, frequency_hz)
        return math.log(pole_zero(gm6, rc, cc, c1, capacitance, conductance)[1] / frequency_hz)

    sweep = finite_vector(frequency, "frequency")
    below = None
    for point in sweep:
        if excess(point) > 0:
            below = point
        elif below is not None:
            above = point
            break
    else:
        where = "above" if below is not None else "below"
        raise ValueError(f"the load pole lies {where} the sweep, {sweep[0]:.4g} to {sweep[-1]:.4g} Hz")

    for _ in range(limit):
        if above / below - 1 <= tolerance:
            pole = math.sqrt(below * above)
            conductance, capacitance = load_reading(frequency, admittance, pole)
            zero, pole, ratio = pole_zero(gm6, rc, cc, c1, capacitance, conductance)
            return dict(zero=zero, pole=pole, ratio=ratio, conductance=conductance, capacitance=capacitance)
        middle = math.sqrt(below * above)
        if excess(middle) > 0:
            below = middle
        else:
            above = middle
    raise ValueError(f"load pole did not settle in {limit} steps: between {below:.6g} and {above:.6g} Hz")


def worst(values, side):
    """The name and value of a dict (name -> value) that lies farthest from its limit.

    side "min" (a lower limit) takes the smallest value, "max" the largest, and
    "ratio" the one farthest from 1 in log terms.
    """
    if not values:
        raise ValueError("no values to judge")
    for name, value in values.items():
        if not (is_number(value) and math.isfinite(value)):
            raise ValueError(f"{name}: {value!r} is not a finite number")
    if side == "min":
        name = min(values, key=values.get)
    elif side == "max":
        name = max(values, key=values.get)
    elif side == "ratio":
        for name, value in values.items():
            positive(value, name)
        name = max(values, key=lambda key: abs(math.log(values[key])))
    else:
        raise ValueError(f"side must be min, max or ratio, got {side!r}")
    return name, float(values[name])


def noise_total(log, name="inoise_total"):
    """The integrated noise that ngspice prints as 'name = value' after a noise analysis, in volts rms."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} values in the log, expected one")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value!r} is not a positive noise")
    return value


def settling_time(times, values, period, final_from, tolerance=0.02):
    """Time from the start of the record to the end of the last clock period whose mean
    value lies more than tolerance (relative) from the final value.

    Averaging over whole periods keeps the clock's own ripple out of the figure.  The
    final value is the mean over the periods that start at or after final_from.
    Returns 0 when every period is within tolerance.
    """
    times = finite_vector(times, "times")
    values = finite_vector(values, "values")
    period = positive(period, "period")
    if times.size != values.size:
        raise ValueError(f"times ({times.size}) and values ({values.size}) differ in length")
    count = int((times[-1] - times[0]) // period)
    if count < 2:
        raise ValueError("the record holds fewer than two clock periods")
    starts = times[0] + period * np.arange(count)
    means = []
    for start in starts:
        inside = (times >= start) & (times <= start + period)
        if np.sum(inside) < 2:
            raise ValueError(f"no samples in the period from {start:.6g} s")
        means.append(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))
    means = np.array(means)
    late = starts >= final_from
    if not np.any(late):
        raise ValueError(f"no whole period starts after {final_from:.6g} s")
    final = float(np.mean(means[late]))
    outside = np.flatnonzero(np.abs(means - final) > tolerance * abs(final))
    return float(starts[outside[-1]] + period - times[0]) if outside.size else 0.0
