"""Frame, linearity, spectrum and device-stress measurements for the guibisar benches."""

import pathlib

import numpy as np

FULL_SCALE_V = 1.8
BITS = 10
LSB_V = FULL_SCALE_V / 2**BITS
MID_EDGE = 511.5
SLOPE_TOLERANCE = 0.05
OFFSET_LIMIT_LSB = 20.0
DECISIONS = 10
STRADDLE_MARGIN = 1.0
CYCLES = 12


class MeasurementError(ValueError):
    """Raised when an input cannot be measured."""


def _as_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def crossings(time, wave, threshold, rising=True):
    """Times where wave crosses threshold in one direction, linearly interpolated."""
    time = _as_array(time, "time")
    wave = _as_array(wave, "wave")
    if time.size != wave.size:
        raise MeasurementError("time and wave differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    above = wave > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, wave, instants):
    """Wave linearly interpolated at the given instants, which must lie inside the record."""
    time = _as_array(time, "time")
    wave = _as_array(wave, "wave")
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, wave)


def code_centre_lsb(code):
    """Differential input at the centre of a code, in LSB (code c spans c-512 to c-511)."""
    return np.asarray(code, dtype=float) - MID_EDGE


def fit_line(inputs_lsb, codes):
    """Least-squares line code = slope * input + intercept."""
    inputs_lsb = _as_array(inputs_lsb, "inputs")
    codes = _as_array(codes, "codes")
    if inputs_lsb.size != codes.size:
        raise MeasurementError("inputs and codes differ in length")
    if inputs_lsb.size < 3 or np.ptp(inputs_lsb) == 0:
        raise MeasurementError("a line needs three or more distinct inputs")
    slope, intercept = np.polyfit(inputs_lsb, codes, 1)
    return float(slope), float(intercept)


def linearity(inputs_lsb, codes):
    """Largest code error in LSB, and whether the transfer is plausible.

    The error is taken against the best-fit line when its slope lies within
    SLOPE_TOLERANCE of one code per LSB and its offset within OFFSET_LIMIT_LSB,
    and against the nominal transfer otherwise, so a stuck, inverted or
    wrong-gain converter scores a large error.
    """
    inputs_lsb = _as_array(inputs_lsb, "inputs")
    codes = _as_array(codes, "codes")
    slope, intercept = fit_line(inputs_lsb, codes)
    offset = intercept - MID_EDGE
    plausible = abs(slope - 1.0) <= SLOPE_TOLERANCE and abs(offset) <= OFFSET_LIMIT_LSB
    if plausible:
        reference = slope * inputs_lsb + intercept
    else:
        reference = inputs_lsb + MID_EDGE
    errors = codes - reference
    return {
        "slope": slope,
        "offset_lsb": offset,
        "plausible": plausible,
        "errors_lsb": errors,
        "max_error_lsb": float(np.max(np.abs(errors))),
    }


def probe_pairs(labels):
    """Frame indices of the lower and upper probe of each transition, from labels such as "768 +"."""
    pairs = {}
    for index, label in enumerate(labels):
        words = label.split()
        if len(words) != 2 or words[1] not in "+-" or not words[0].isdigit():
            continue
        pairs.setdefault(int(words[0]), {})[words[1]] = index
    for code, sides in pairs.items():
        if set(sides) != {"+", "-"}:
            raise MeasurementError(f"the probes of transition {code} are not a pair")
    return {code: (sides["-"], sides["+"]) for code, sides in sorted(pairs.items())}


def unstraddled(inputs_lsb, slope, intercept, pairs, margin=STRADDLE_MARGIN):
    """Transitions whose probe pair does not lie either side of it on the best-fit line.

    The edge between codes c - 1 and c lies where the line reads c - 0.5. Each probe must read at
    least margin codes beyond it, because a probe next to its transition reads at most one code off
    however far the decision is shifted.
    """
    inputs_lsb = _as_array(inputs_lsb, "inputs")
    if not (np.isfinite(slope) and np.isfinite(intercept)) or slope <= 0:
        raise MeasurementError("the probes need a rising best-fit line")
    failed = []
    for code, (lower, upper) in pairs.items():
        if max(lower, upper) >= inputs_lsb.size:
            raise MeasurementError(f"a probe of transition {code} has no frame")
        edge = code - 0.5
        below = slope * inputs_lsb[lower] + intercept
        above = slope * inputs_lsb[upper] + intercept
        if below > edge - margin or above < edge + margin:
            failed.append(code)
    return failed


def code_residues(offsets_lsb, codes, targets):
    """Distance in LSB from each frame's input to the nearest input of a sweep that gives its target code.

    codes[i][k] is the code of frame i's input moved by offsets_lsb[k]. A frame whose sweep never
    gives its target fails, because its distance is not known.
    """
    offsets = _as_array(offsets_lsb, "offsets")
    if np.any(np.diff(offsets) <= 0) or not offsets[0] < 0 < offsets[-1]:
        raise MeasurementError("the offsets must ascend through zero")
    codes = np.asarray(codes)
    targets = np.asarray(targets)
    if codes.ndim != 2 or codes.shape != (targets.size, offsets.size):
        raise MeasurementError("the swept codes must hold one row a frame and one column an offset")
    residues = []
    for frame, (row, target) in enumerate(zip(codes, targets)):
        hits = offsets[row == target]
        if hits.size == 0:
            raise MeasurementError(f"frame {frame}: code {target} lies beyond the sweep of "
                                   f"{offsets[0]:g} to {offsets[-1]:g} LSB")
        residues.append(float(np.min(np.abs(hits))))
    return np.array(residues)


def clock_edges(time, reset_n, clock, threshold):
    """Rising clock edges after the single reset release; the first one starts cycle 0."""
    release = crossings(time, reset_n, threshold)
    if release.size != 1:
        raise MeasurementError(f"expected one reset release, found {release.size}")
    edges = crossings(time, clock, threshold)
    edges = edges[edges > release[0]]
    if edges.size < 3:
        raise MeasurementError("too few clock edges after reset")
    return edges


def _regular(edges):
    """Clock edges as an array, every interval within a tenth of the median.

    A lost or doubled edge would shift the count of cycles.
    """
    edges = _as_array(edges, "clock edges")
    intervals = np.diff(edges)
    typical = np.median(intervals) if intervals.size else 0.0
    if typical <= 0 or np.any(np.abs(intervals - typical) > 0.1 * typical):
        raise MeasurementError("the clock edges are not evenly spaced")
    return edges


def frame_starts(edges, frames):
    """Measured rising edge that starts cycle 0 of each frame, and of the frame after the last."""
    edges = _regular(edges)
    if frames <= 0:
        raise MeasurementError("frame count must be positive")
    if edges.size < CYCLES * frames + 1:
        raise MeasurementError("the record ends before the last frame's window")
    return edges[0:CYCLES * frames + 1:CYCLES]


def cycle_strobes(edges, cycles):
    """Instants half a cycle after the measured rising edges that start the given cycles.

    Cycles count from the first edge after reset. The half cycle is taken
    from the interval before each edge, which exists also for the record's
    last edge.
    """
    edges = _regular(edges)
    cycles = np.atleast_1d(np.asarray(cycles))
    if cycles.dtype.kind not in "iu":
        raise MeasurementError("cycles must be whole numbers")
    if np.any(cycles < 1) or np.any(cycles >= edges.size):
        raise MeasurementError("a cycle lies outside the record")
    return edges[cycles] + 0.5 * (edges[cycles] - edges[cycles - 1])


def frame_windows(edges, frames):
    """Judging window of each frame: from half a cycle after its cycle-0 edge to the same point one frame later.

    The half cycle is taken from the frame's own mean cycle, so no error
    accumulates over the record.
    """
    starts = frame_starts(edges, frames)
    cycle = np.diff(starts) / CYCLES
    bounds = starts + 0.5 * np.append(cycle, cycle[-1])
    return np.column_stack([bounds[:-1], bounds[1:]])


def count_in_windows(events, windows):
    """Number of event times inside each window, start included."""
    events = np.asarray(events, dtype=float)
    return [int(np.count_nonzero((events >= start) & (events < stop))) for start, stop in windows]


def judge_frames(time, valid, comparator_clock, data_bits, inputs, sample, edges, threshold, frames):
    """Per-frame counts and codes, and the count of good frames.

    data_bits lists the DATA waves MSB first. inputs is the differential input
    wave in volts. edges are the measured rising clock edges after reset. A
    frame is good if its window holds exactly one VALID pulse and exactly ten
    comparator clock pulses, SAMPLE has fallen before the first of them and
    stays low through all, and its code lies within 2 LSB of the plausible
    best-fit line through all frames.
    """
    return score(read_frames(time, valid, comparator_clock, data_bits, inputs, sample, edges, threshold, frames))


def sound(frame):
    """Whether a frame gave a code from one VALID pulse and ten comparisons with the switches open."""
    return (frame["code"] is not None and frame["valid_pulses"] == 1 and frame["clock_pulses"] == DECISIONS
            and frame["sample_margin"] is not None)


def read_frames(time, valid, comparator_clock, data_bits, inputs, sample, edges, threshold, frames):
    """Counts, code, input and switch margin of each frame, unjudged, in the arguments of judge_frames."""
    if len(data_bits) != BITS:
        raise MeasurementError(f"expected {BITS} data bits, got {len(data_bits)}")
    valid_edges = crossings(time, valid, threshold)
    comparator_edges = crossings(time, comparator_clock, threshold)
    sample_falls = crossings(time, sample, threshold, rising=False)
    windows = frame_windows(edges, frames)
    if windows[-1, 1] > time[-1]:
        raise MeasurementError("the record ends before the last frame's window")
    results = []
    for start, stop in windows:
        cycle = (stop - start) / CYCLES
        valid_in = valid_edges[(valid_edges >= start) & (valid_edges < stop)]
        clocks_in = comparator_edges[(comparator_edges >= start) & (comparator_edges < stop)]

        # read the input as the switches open, the code a quarter cycle after VALID
        vin = float(sample_at(time, inputs, start + 1.5 * cycle)[0])
        code = None
        if valid_in.size:
            strobe = valid_in[-1] + 0.25 * cycle
            bits = [sample_at(time, wave, strobe)[0] > threshold for wave in data_bits]
            code = int(sum(int(bit) << (BITS - 1 - index) for index, bit in enumerate(bits)))

        # check the switches are open at every comparison
        margin = None
        if clocks_in.size:
            falls = sample_falls[(sample_falls >= start) & (sample_falls < clocks_in[0])]
            held_low = np.all(sample_at(time, sample, clocks_in) < threshold)
            if falls.size and held_low:
                margin = float(clocks_in[0] - falls[-1])
        results.append({"valid_pulses": int(valid_in.size), "clock_pulses": int(clocks_in.size),
                        "code": code, "input_lsb": vin / LSB_V, "sample_margin": margin})
    return results


def score(results):
    """Add the linearity verdict to per-frame results and count good frames.

    The line is fitted through the frames with one VALID pulse, ten
    comparator pulses and open switches at each. Where any frame lacks them,
    the linearity figure is the full code range, so it fails.
    """
    fitted = [r for r in results if sound(r)]
    for result in results:
        result["good"] = False
    if len(fitted) < 3:
        return {"frames": results, "good_frames": 0, "max_error_lsb": float(2**BITS),
                "slope": float("nan"), "offset_lsb": float("nan"), "plausible": False}
    line = linearity([r["input_lsb"] for r in fitted], [r["code"] for r in fitted])
    for result, error in zip(fitted, line["errors_lsb"]):
        result["error_lsb"] = float(error)
        result["good"] = line["plausible"] and abs(error) <= 2.0
    max_error = line["max_error_lsb"] if len(fitted) == len(results) else float(2**BITS)
    return {"frames": results, "good_frames": sum(int(r["good"]) for r in results),
            "max_error_lsb": max_error, "slope": line["slope"],
            "offset_lsb": line["offset_lsb"], "plausible": line["plausible"]}


def sfdr_dbc(samples, signal_bin):
    """Spurious-free dynamic range of coherently sampled data, in dBc."""
    return spectrum(samples, signal_bin)["sfdr_db"]


def spectrum(samples, signal_bin):
    """SNDR, SFDR and ENOB of coherently sampled data, with no window.

    The signal is the power in signal_bin; noise and distortion are every
    other bin from 1 to N/2. SFDR is taken against the strongest of those.
    The power of every bin from 0 to N/2 is returned with the figures.
    """
    samples = _as_array(samples, "samples")
    count = samples.size
    if count < 8:
        raise MeasurementError("too few samples for a spectrum")
    if not 0 < signal_bin < count / 2:
        raise MeasurementError("signal bin outside 1 .. N/2-1")
    if np.gcd(int(signal_bin), count) != 1:
        raise MeasurementError("signal bin and record length share a factor, so the record repeats")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasurementError("no signal in the signal bin")
    rest = np.delete(power[1:], signal_bin - 1)
    floor = signal * 1e-30
    sndr = 10 * np.log10(signal / max(rest.sum(), floor))
    sfdr = 10 * np.log10(signal / max(rest.max(), floor))
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "enob": float((sndr - 1.76) / 6.02),
            "power": power}


def code_density(codes, bits=BITS):
    """DNL and INL in LSB from the codes of a ramp that runs past both ends.

    The end codes gather the over-range input, so they are left out. A code's
    width is its count over the mean count of the inner codes, and INL is each
    transition level's distance above the best-fit line through them.
    """
    codes = _as_array(codes, "codes")
    top = 2**bits - 1
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > top:
        raise MeasurementError(f"codes must be whole numbers from 0 to {top}")
    counts = np.bincount(codes.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    inner = counts[1:top].astype(float)
    mean = inner.mean()
    if mean < 4:
        raise MeasurementError(f"{mean:.1f} hits a code is too few for code density")
    dnl = inner / mean - 1
    transitions = np.concatenate(([0.0], np.cumsum(inner / mean)))
    index = np.arange(transitions.size)
    slope, intercept = np.polyfit(index, transitions, 1)
    inl = transitions - (slope * index + intercept)
    return {"codes": np.arange(1, top), "dnl": dnl, "inl": inl[:-1],
            "dnl_max": float(np.abs(dnl).max()), "inl_max": float(np.abs(inl).max()),
            "missing": int(np.count_nonzero(inner == 0)), "hits": float(mean)}


def transition(inputs, fractions):
    """Input where the share of 1 decisions first reaches one half, rising with the input.

    The inputs must ascend and the share must cross one half exactly once,
    upward; anything else is undecided and raises.
    """
    inputs = _as_array(inputs, "inputs")
    fractions = _as_array(fractions, "fractions")
    if inputs.size != fractions.size or inputs.size < 2:
        raise MeasurementError("a transition needs two or more matching points")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("inputs do not ascend")
    if np.any((fractions < 0) | (fractions > 1)):
        raise MeasurementError("a share of decisions lies outside 0 to 1")
    above = fractions >= 0.5
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1 or not above[changes[0] + 1]:
        raise MeasurementError("the decisions do not rise through one half exactly once")
    low, high = changes[0], changes[0] + 1
    span = fractions[high] - fractions[low]
    return float(inputs[low] + (0.5 - fractions[low]) * (inputs[high] - inputs[low]) / span)


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
STRESS_PAIRS = (("ds", 0, 2), ("gs", 1, 2), ("gd", 1, 0))


def _spice_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_devices(text, name):
    """Ports of a subcircuit and its MOS devices as (device, drain, gate, source), nets in lower case."""
    ports = None
    devices = []
    for line in _spice_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name.lower():
            if ports is not None:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            ports = [field for field in fields[2:] if "=" not in field]
            continue
        if ports is None:
            continue
        if fields[0] == ".ends":
            break
        if fields[0][0] in "xm" and len(fields) > 5 and fields[5] in MOS_MODELS:
            device = fields[0][1:] if fields[0][0] == "x" else fields[0]
            devices.append((device.upper(), fields[1], fields[2], fields[3]))
    if ports is None:
        raise MeasurementError(f"no subcircuit {name}")
    if not devices:
        raise MeasurementError(f"subcircuit {name} holds no MOS device")
    return ports, devices


def instance_nets(text, instance):
    """Nets on the ports of one instance line, in lower case."""
    for line in _spice_lines(text):
        fields = line.lower().split()
        if fields[0] == instance.lower():
            return [field for field in fields[1:-1] if "=" not in field]
    raise MeasurementError(f"no instance {instance}")


def read_pair_table(path):
    """Largest voltage between two nets, keyed by the unordered pair, from 'net_a net_b volts' lines."""
    pairs = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no pair")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            volts = float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: expected two nets and a voltage") from error
        if not np.isfinite(volts):
            raise MeasurementError(f"{path}:{number}: not a finite voltage")
        key = frozenset((fields[0].lower(), fields[1].lower()))
        pairs[key] = max(pairs.get(key, 0.0), abs(volts))
    return pairs


def device_stress(ports, devices, nets, instance, pairs, ground="0"):
    """Drain-source, gate-source and gate-drain maxima of every device of one instance.

    ports and devices come from subcircuit_devices, nets from instance_nets.
    Internal nets are looked up as instance.net. Returns (volts, device,
    pair) tuples, worst first.
    """
    if len(ports) != len(nets):
        raise MeasurementError(f"{instance} connects {len(nets)} nets to {len(ports)} ports")
    outside = dict(zip(ports, nets))

    def bench_net(net):
        name = outside.get(net, f"{instance.lower()}.{net}")
        return ground if name in ("0", "gnd") else name

    stress = []
    for device, *terminals in devices:
        for pair, first, second in STRESS_PAIRS:
            a, b = bench_net(terminals[first]), bench_net(terminals[second])
            if a == b:
                volts = 0.0
            elif frozenset((a, b)) in pairs:
                volts = pairs[frozenset((a, b))]
            else:
                raise MeasurementError(f"no voltage between {a} and {b} for {device} {pair}")
            stress.append((volts, device, pair))
    return sorted(stress, key=lambda item: -item[0])
