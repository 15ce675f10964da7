"""Budget checks on the model and the search over W, L and Rf."""

import math

from quickreceiver.sizing.devices import LENGTHS, LOW_RESISTANCE, PASSIVE_CORNERS
from quickreceiver.sizing.model import BUDGETS, RF_SEGMENTS, Candidate, evaluate, loop

UNITS = range(2, 17)
# Mb to Ma in finger pairs. Below 1 too, because with the drawn pair's figures the largest split that holds
# every budget has Mb narrower than Ma.
RATIOS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0)
LOAD_UNITS = range(0, 4)
LOAD_RATIOS = (1.0, 2.0, 3.0)
RF_STEP = 10.0
RF_RANGE = (600.0, 4000.0)


def worst(figures, largest):
    """The (corner, figure) pair with the largest figure when largest is true, else the least."""
    if not figures:
        raise ValueError("no corners to pick the worst of")
    return (max if largest else min)(figures.items(), key=lambda item: item[1])


def check_budgets(evaluation, budgets=BUDGETS, quick=False):
    """The budgets that a candidate breaks, as (budget, corner, figure) rows; empty when it holds them all."""
    failures = []
    box, first_form = evaluation.box, evaluation.first_form
    current = box["ff_hot"].current * 1e3
    if current > budgets.inverter_ma_ff_hot:
        failures.append(("inverter current", "ff_hot", f"{current:.3f} mA over {budgets.inverter_ma_ff_hot} mA"))
    corner, tz = worst({name: entry.transimpedance_dbohm() for name, entry in box.items()}, largest=False)
    if tz < budgets.tz_dbohm:
        failures.append(("transimpedance", corner, f"{tz:.2f} dBOhm under {budgets.tz_dbohm}"))
    shares = {name: entry.discriminant_share() for name, entry in box.items()}
    shares[LOW_RESISTANCE.name] = evaluation.low_resistance.discriminant_share()
    corner, share = worst(shares, largest=False)
    if share < budgets.pole_margin:
        failures.append(("real main-loop poles", corner, f"discriminant {share:+.2f} of 4ac, under {budgets.pole_margin:+.2f}"))
    pole = evaluation.pole_check.input_pole() / (2 * math.pi)
    if pole < budgets.input_pole_hz:
        failures.append(("input pole, high resistance", "ss_cold", f"{pole / 1e6:.0f} MHz under {budgets.input_pole_hz / 1e6:.0f}"))
    if quick and failures:
        return failures
    shapes = {name: entry.bandwidth_peaking() for name, entry in first_form.items()}
    corner, bandwidth = worst({name: shape[0] for name, shape in shapes.items()}, largest=False)
    if bandwidth < budgets.first_form_bandwidth_hz:
        failures.append(("first-form bandwidth", corner, f"{bandwidth / 1e6:.0f} MHz under {budgets.first_form_bandwidth_hz / 1e6:.0f}"))
    corner, peaking = worst({name: shape[1] for name, shape in shapes.items()}, largest=True)
    if peaking > budgets.first_form_peaking_db:
        failures.append(("first-form peaking", corner, f"{peaking:.2f} dB over {budgets.first_form_peaking_db}"))
    return failures


def refuse_complex(loops):
    """Raise when the main loop's poles are complex at any corner, because then no real pole is left for the zero to cancel."""
    complex_at = [name for name, entry in loops.items() if not entry.real_poles()]
    if complex_at:
        details = ", ".join(f"{name} ({abs(loops[name].poles()[0]) / (2e6 * math.pi):.0f} MHz, Q {quality(loops[name].poles()[0]):.2f})"
                            for name in complex_at)
        raise ValueError(f"the main loop's poles are complex at {details}")


def quality(pole):
    return abs(pole) / (-2 * pole.real) if pole.imag else 0.5


def shapes(lengths=LENGTHS):
    seen = set()
    for length in lengths:
        for units_n in UNITS:
            for ratio in RATIOS:
                for load_n in LOAD_UNITS:
                    for load_ratio in LOAD_RATIOS if load_n else (1.0,):
                        shape = (length, units_n, round(units_n * ratio), load_n, round(load_n * load_ratio))
                        if shape not in seen:
                            seen.add(shape)
                            yield shape


def least_rf(measured, shape, budgets=BUDGETS):
    """The smallest Rf on the 10 ohm step that holds the transimpedance budget at every corner, or None."""
    typical = measured["tt"]
    corners = [data for name, data in measured.items() if name not in PASSIVE_CORNERS]

    def lowest(rf):
        candidate = Candidate(*shape, rf)
        return min(loop(data, candidate, typical, budgets.compensation_input).transimpedance_dbohm() for data in corners)

    low = max(RF_RANGE[0], math.ceil(RF_SEGMENTS * typical.segment_ohms(0.5) / RF_STEP) * RF_STEP)
    high = RF_RANGE[1]
    try:
        if lowest(high) < budgets.tz_dbohm:
            return None
        if lowest(low) >= budgets.tz_dbohm:
            return Candidate(*shape, low)
        # transimpedance rises with Rf, so bisect on the step
        while high - low > RF_STEP:
            middle = low + round((high - low) / 2 / RF_STEP) * RF_STEP
            if lowest(middle) >= budgets.tz_dbohm:
                high = middle
            else:
                low = middle
    except ValueError:
        return None
    return Candidate(*shape, high)


def shape_cgs(measured, shape):
    """Cgs,Ma + Cgs,Mb of a shape at tt, or None where it has no trip point there."""
    length, units_n, units_p, load_n, load_p = shape
    typical = measured["tt"]
    try:
        trip = typical.trip(length, units_n + load_n, units_p + load_p)
    except ValueError:
        return None
    table = typical.tables[length]
    return units_n * table.at("nfet", "cgs", trip) + units_p * table.at("pfet", "cgs", trip)


def refusal_counts(refusals):
    counts = {}
    for _cgs, name in refusals:
        counts[name] = counts.get(name, 0) + 1
    return counts


def refusals_above(refusals, cgs):
    """For every budget that refused a candidate of more Cgs than cgs, how many it refused and the least Cgs of those."""
    found = {}
    for other, name in refusals:
        if other is not None and other > cgs:
            count, least = found.get(name, (0, other))
            found[name] = (count + 1, min(least, other))
    return found


def search(measured, budgets=BUDGETS, lengths=LENGTHS):
    """Candidates that hold every budget in the model, the largest Cgs at tt first, and the refusals.

    Each refusal is a (Cgs at tt, budget) pair, one for every budget that refused a candidate, so the report
    can say what held the split down. Cgs is None where the shape has no trip point at tt.
    """
    passing, refusals = [], []
    hot = measured["ff_hot"]
    for shape in shapes(lengths):
        length, units_n, units_p, load_n, load_p = shape
        cgs = shape_cgs(measured, shape)
        try:
            trip = hot.trip(length, units_n + load_n, units_p + load_p)
        except ValueError:
            refusals.append((cgs, "trip point"))
            continue
        # the current does not depend on Rf, so it is checked before Rf is solved
        if (units_n + load_n) * hot.tables[length].at("nfet", "id", trip) * 1e3 > budgets.inverter_ma_ff_hot:
            refusals.append((cgs, "inverter current"))
            continue
        candidate = least_rf(measured, shape, budgets)
        if candidate is None:
            refusals.append((cgs, "transimpedance"))
            continue
        evaluation = evaluate(measured, candidate, budgets)
        failures = check_budgets(evaluation, budgets, quick=True)
        refusals += [(cgs, name) for name, _corner, _figure in failures]
        if not failures:
            passing.append((cgs, evaluation.box["ff_hot"].current, candidate))
    passing.sort(key=lambda item: (-round(item[0] * 1e15), item[1]))
    return [candidate for _cgs, _current, candidate in passing], refusals
