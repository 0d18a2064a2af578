"""Measurements and fits behind the Verilog-A model: block figures from ngspice, model cards out."""

import math
import re

import numpy

F_FIT = 30e6
TRIM_BITS = 4
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(text):
    """Every 'name = number' line of an ngspice log, as a dict; a name printed twice is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}")
        figures[name] = number
    return figures


def need(figures, *names):
    """The named figures in order; a missing one is an error, never a zero."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def admittance(re_part, im_part, frequency=F_FIT):
    """Conductance and capacitance of a per-side admittance read at one frequency."""
    return re_part, im_part / (2 * math.pi * frequency)


def transconductance(re_part, im_part, frequency=F_FIT):
    """Gm and the time constant of its phase lead, from the complex Gm at one frequency."""
    if re_part <= 0:
        raise ValueError("Gm must be positive: a swapped pair reads negative")
    return re_part, im_part / (2 * math.pi * frequency * re_part)


def phasor(times, values, frequency, periods, order=1, points_per_period=256):
    """Complex amplitude of one harmonic of a tone over the last whole periods of a record.

    The record is read as values = Re(phasor e^(j 2 pi order frequency t)), so a sine of
    amplitude A gives -jA.
    """
    t = numpy.asarray(times, dtype=float)
    v = numpy.asarray(values, dtype=float)
    if t.size < 10 or t.size != v.size:
        raise ValueError("a phasor needs matching times and values")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("the record's times do not rise")
    stop = t[-1]
    start = stop - periods / frequency
    if start < t[0]:
        raise ValueError("the record is shorter than the periods asked for")
    count = periods * points_per_period
    grid = start + (stop - start) * numpy.arange(count) / count
    samples = numpy.interp(grid, t, v)
    turn = numpy.exp(-2j * math.pi * order * frequency * grid)
    return complex(2 * (samples * turn).mean())


def cubic_terms(v1, i3, gm, frequency=F_FIT):
    """c3 and t3 of i = gm (v + c3 v^3) + d/dt(gm t3 v^3), from the input's phasor at the tone
    and the output current's phasor at its third harmonic.
    """
    if gm <= 0:
        raise ValueError("Gm must be positive: a swapped pair reads negative")
    if abs(v1) == 0:
        raise ValueError("the input carries no tone")
    ratio = 4 * i3 / (gm * v1 ** 3)
    return ratio.real, ratio.imag / (3 * 2 * math.pi * frequency)


def load_cubic(v1, i3, frequency=F_FIT):
    """g3 and q3 per side of a load that draws g3 v^3 + d/dt(q3 v^3) on each side, from the
    differential voltage's phasor at the tone and the phasor of the differential current that
    the load gives out at the third harmonic.

    A differential drive of vd puts vd/2 on each side, so the differential current is a quarter
    of the per-side term in vd^3.
    """
    if abs(v1) == 0:
        raise ValueError("the port carries no tone")
    ratio = -16 * i3 / v1 ** 3
    return ratio.real, ratio.imag / (3 * 2 * math.pi * frequency)


def gain_at(frequencies, gains_db, frequency):
    """Gain in dB at one frequency of a response, interpolated on a log frequency axis."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise ValueError("response needs matching frequency and gain lists")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the response")
    return float(numpy.interp(math.log(frequency), numpy.log(frequencies), gains_db))


def thd_error_db(thd_model, thd_transistors):
    """Model THD against the transistors' THD, in dB; negative when the model reads low."""
    if thd_model <= 0 or thd_transistors <= 0:
        raise ValueError("THD figures must be positive")
    return 20 * math.log10(thd_model / thd_transistors)


def im3_error_db(im3_model_dbc, im3_transistors_dbc):
    """Model IM3 against the transistors', in dB of the products against the tone; negative when
    the model's products read low."""
    for value in (im3_model_dbc, im3_transistors_dbc):
        if not math.isfinite(value) or value >= 0:
            raise ValueError(f"IM3 of {value} dBc is no product below its tone")
    return im3_model_dbc - im3_transistors_dbc


def bits(code):
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def bank_fit(values):
    """Value at code 0 and the step of each trim bit, by least squares over the measured codes.

    values maps code to the per-side capacitance (or conductance).
    """
    if len(values) < TRIM_BITS + 1:
        raise ValueError("a bank fit needs at least five codes")
    codes = sorted(values)
    basis = numpy.array([[1.0] + bits(code) for code in codes])
    target = numpy.array([values[code] for code in codes])
    solution, *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    return float(solution[0]), [float(step) for step in solution[1:]]


def bank_value(base, steps, code):
    return base + sum(step * bit for step, bit in zip(steps, bits(code)))


def buffer_fit(low, high, load, frequency=F_FIT):
    """Gain at low frequency and output conductance per side, from H(f) into a known load.

    low is the real gain at a low frequency; high is (re, im) at frequency. H = a0/(1 + s load/g).
    """
    if low <= 0:
        raise ValueError("buffer gain must be positive")
    ratio = complex(*high) / low
    lag = (1 / ratio - 1).imag
    if lag <= 0:
        raise ValueError("buffer output shows no lag into its load")
    return low, 2 * math.pi * frequency * load / lag


def capacitors(netlist_text):
    """(net, net, farad) of every capacitor line in a netlist."""
    found = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][0] in "Cc":
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"unread capacitor value: {line.strip()}") from None
        found.append((fields[1], fields[2], value))
    return found


def couplings(netlist_text, nets, target):
    """Capacitance from each of nets to one other net, such as a bias line."""
    totals = {net: 0.0 for net in nets}
    for a, b, value in capacitors(netlist_text):
        for net, other in ((a, b), (b, a)):
            if net in totals and other == target:
                totals[net] += value
    return totals


def line_admittance(z_re, z_im, frequency=F_FIT):
    """Capacitance and conductance to ground of a line, from its impedance at one frequency."""
    z = complex(z_re, z_im)
    if z == 0:
        raise ValueError("the line reads no impedance")
    y = 1 / z
    if y.real <= 0 or y.imag <= 0:
        raise ValueError("the line does not read as a capacitor with a loss")
    return y.imag / (2 * math.pi * frequency), y.real


def wire_loads(netlist_text, nodes, exclude=()):
    """Per-side wiring capacitance of each node pair in an extracted netlist.

    nodes maps a node name to its (p, n) nets. A capacitor between the two sides counts twice,
    because the sides move in opposite directions; every other capacitor counts once, unless
    its far end is one of the nets in exclude.
    """
    sides = {net: name for name, pair in nodes.items() for net in pair}
    partner = {pair[0]: pair[1] for pair in nodes.values()}
    partner.update({pair[1]: pair[0] for pair in nodes.values()})
    totals = {net: 0.0 for net in sides}
    for a, b, value in capacitors(netlist_text):
        for net, other in ((a, b), (b, a)):
            if net in totals and other not in exclude:
                totals[net] += value * (2 if partner.get(net) == other else 1)
    return {name: (totals[p] + totals[n]) / 2 for name, (p, n) in nodes.items()}


def band_edges(frequencies, gains_db):
    """Lower and upper -3 dB edges against the peak, by interpolation, and their geometric mean."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 3:
        raise ValueError("response needs matching frequency and gain lists")
    peak_index = max(range(len(gains_db)), key=gains_db.__getitem__)
    level = gains_db[peak_index] - 3

    def crossing(k):
        f0, f1 = frequencies[k], frequencies[k + 1]
        g0, g1 = gains_db[k], gains_db[k + 1]
        share = (level - g0) / (g1 - g0)
        return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))

    low = high = None
    for k in range(peak_index - 1, -1, -1):
        if gains_db[k] < level <= gains_db[k + 1]:
            low = crossing(k)
            break
    for k in range(peak_index, len(gains_db) - 1):
        if gains_db[k] >= level > gains_db[k + 1]:
            high = crossing(k)
            break
    if low is None or high is None:
        raise ValueError("response does not fall 3 dB on both sides of its peak")
    return low, high, math.sqrt(low * high)


def fc_error_pct(fc_model, fc_transistors):
    """Model against transistors, in percent of the transistors' centre frequency."""
    if fc_transistors <= 0 or fc_model <= 0:
        raise ValueError("centre frequencies must be positive")
    return abs(fc_model - fc_transistors) / fc_transistors * 100




def worst(values):
    """Largest of several figures, with its index, whatever their order."""
    if not values:
        raise ValueError("no figures")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


def wake_share(times, start, delay, rise, kick, tbias):
    """Gm share after an enable edge at start, as the model gives it.

    The drivers' state rises as 1 - e^(-x/trun) with trun = delay/ln 2, and the footers conduct
    by a tanh of that state around one half, sized for the 10 to 90% rise. The bias line then
    carries a step of -kick that decays with tbias.
    """
    trun = delay / math.log(2)
    width = 0.5 * math.tanh(rise / (2 * trun)) / math.atanh(0.8)
    x = numpy.maximum(numpy.asarray(times, dtype=float) - start, 0.0)
    run = 1 - numpy.exp(-x / trun)
    footers = 0.5 * (1 + numpy.tanh((run - 0.5) / width))
    line = 1 - kick * numpy.exp(-numpy.maximum(x - delay, 0.0) / tbias)
    return footers * line


def crossing(times, values, level, after=0.0):
    """First time after `after` at which values rise through level, interpolated."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise ValueError(f"the record never rises through {level:g}")


def wake_fit(times, share, start):
    """Delay, 10 to 90% rise, kick and tbias of a Gm share record that settles at 1.

    The delay and rise are read from the edge, against the share that it reaches within 20 ns. The bias line's kick and recovery come from a
    straight-line fit of log |share - 1| from 10 ns after the edge, down to 0.2% of the share.
    """
    t = numpy.asarray(times, dtype=float)
    s = numpy.asarray(share, dtype=float)
    if t.size < 20 or t.size != s.size:
        raise ValueError("the record needs matching times and shares")
    if not 0.98 < s[-max(3, s.size // 20):].mean() < 1.02:
        raise ValueError("the share does not settle at 1")
    if (s[t < start] > 0.05).any():
        raise ValueError("the share is already up before the enable edge")
    # the step that the footers make, before the bias line moves much
    first = crossing(t, s, 0.05, start)
    peak = s[(t >= first) & (t <= first + 20e-9)].max()
    delay = crossing(t, s, 0.5 * peak, start) - start
    edge = start + delay
    rise = crossing(t, s, 0.9 * peak, start) - crossing(t, s, 0.1 * peak, start)
    if rise <= 0:
        raise ValueError("the edge is not resolved")
    tail = (t >= edge + 10e-9) & (numpy.abs(s - 1) > 2e-3)
    if tail.sum() < 5:
        return delay, rise, 0.0, 10e-9
    x = t[tail] - edge
    y = numpy.log(numpy.abs(s[tail] - 1))
    slope, intercept = numpy.polyfit(x, y, 1)
    if slope >= 0:
        raise ValueError("the bias line does not recover")
    sign = -1.0 if numpy.median(s[tail] - 1) > 0 else 1.0
    return delay, rise, sign * math.exp(intercept), -1 / slope


def tone_products(tones):
    """The in-band third-order products 2 f1 - f2 and 2 f2 - f1 of two tones f1 < f2."""
    low, high = tones
    if not 0 < low < high < 2 * low:
        raise ValueError(f"tones {low:g} and {high:g} Hz give no in-band products")
    return 2 * low - high, 2 * high - low


def triple_product(a, b, c, upper=False):
    """Phasor of a b c at 2 f1 - f2 (or 2 f2 - f1), each signal a pair of phasors at f1, f2.

    Signals are read as Re(x1 e^(j w1 t) + x2 e^(j w2 t)).
    """
    first, second = (1, 0) if upper else (0, 1)
    conj = numpy.conj
    return 0.25 * (a[first] * b[first] * conj(c[second]) + a[first] * conj(b[second]) * c[first]
                   + conj(a[second]) * b[first] * c[first])


def cross_terms(uses, tones, centre=F_FIT):
    """x21, q21, x12, q12 of a transconductor from its uses in the filter.

    Each use is (vd, vo, excess) or (vd, vo, excess, weights): the cell's input and output phasor
    pairs at the two tones, the pair of its output current's phasors at the lower and upper
    products that the cubic terms without these leave over, divided by Gm, and the weight of each
    product in the fit (1 unless given). The terms give
    gm (x21 vd^2 vo + x12 vd vo^2) + d/dt[gm (q21 vd^2 vo + q12 vd vo^2)], and the least-squares
    fit over every use takes the smallest coefficients where the uses leave them free (a damping
    cell, whose output is its input reversed, sees vd^2 vo and vd vo^2 alike).
    """
    if not uses:
        raise ValueError("cross terms need at least one use of the cell")
    omega = [2 * math.pi * f for f in tone_products(tones)]
    rows, targets = [], []
    for use in uses:
        vd, vo, excess = use[:3]
        weights = use[3] if len(use) > 3 else (1.0, 1.0)
        if len(vd) != 2 or len(vo) != 2 or len(excess) != 2 or len(weights) != 2:
            raise ValueError("each use needs phasors at both tones and both products")
        if not all(weight >= 0 for weight in weights):
            raise ValueError("cross terms: a weight must not be negative")
        for side, upper in enumerate((False, True)):
            square = triple_product(vd, vd, vo, upper)
            linear = triple_product(vd, vo, vo, upper)
            turn = 1j * omega[side] / (2 * math.pi * centre)
            weight = weights[side]
            rows.append([weight * square, weight * turn * square, weight * linear,
                         weight * turn * linear])
            targets.append(weight * excess[side])
    matrix = numpy.array(rows, dtype=complex)
    target = numpy.array(targets, dtype=complex)
    if not (numpy.all(numpy.isfinite(matrix)) and numpy.all(numpy.isfinite(target))):
        raise ValueError("cross terms: a phasor is not a number")
    if not numpy.any(numpy.abs(matrix) > 0):
        raise ValueError("cross terms: the uses carry no swing")
    real = numpy.vstack([matrix.real, matrix.imag])
    solution = numpy.linalg.lstsq(real, numpy.concatenate([target.real, target.imag]),
                                  rcond=1e-9)[0]
    scale = 2 * math.pi * centre
    fitted = matrix @ solution
    spread = float(numpy.linalg.norm(fitted - target) / max(numpy.linalg.norm(target), 1e-30))
    return {"x21": float(solution[0]), "q21": float(solution[1] / scale),
            "x12": float(solution[2]), "q12": float(solution[3] / scale), "residual": spread}
