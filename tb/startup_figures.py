"""Start-up and charge-kick arithmetic: starting delays, blind time, recovery and correction lag."""

import numpy as np


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a one-dimensional array of finite times")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} edges are not in order")
    return values


def starting_delay(reference, feedback, resume, release):
    """FB - PH0 of the first reference edge after release.

    The line is still at resume, so the first FB edge after resume belongs to the first
    reference edge after resume, and the rest are paired by count from there.
    """
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "feedback")
    if not (np.isfinite(resume) and np.isfinite(release)) or release <= resume:
        raise ValueError("release must follow resume")
    first_reference = int(np.searchsorted(reference, resume))
    first_feedback = int(np.searchsorted(feedback, reference[first_reference] if first_reference < reference.size
                                         else np.inf))
    released = int(np.searchsorted(reference, release)) - first_reference
    index_reference = first_reference + released
    index_feedback = first_feedback + released
    if index_reference >= reference.size or index_feedback >= feedback.size:
        raise ValueError("no reference edge and launched edge after release")
    return feedback[index_feedback] - reference[index_reference]


def trial_outcomes(reference, feedback, time, dn, starts, threshold, after=0.8e-9):
    """Line delay and catch of the test edge in each blind-time trial.

    Each trial from its start holds two reference edges and three FB edges at the pins: a
    priming FB edge that lets EN through, an arming FB edge, then the reference edge that
    ends the first comparison and the test FB edge a line delay after it. The test edge was
    caught when DN is high a little after it.
    """
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "feedback")
    starts = _edges(starts, "trial starts")
    bounds = np.append(starts, np.inf)
    delays, caught = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        refs = reference[(reference >= begin) & (reference < end)]
        fbs = feedback[(feedback >= begin) & (feedback < end)]
        if refs.size != 2 or fbs.size != 3:
            raise ValueError(f"trial at {begin:.4g} s has {refs.size} reference and {fbs.size} FB edges, not 2 and 3")
        if not fbs[0] < refs[0] < fbs[1] < refs[1] < fbs[2]:
            raise ValueError(f"trial at {begin:.4g} s has its edges out of order")
        delays.append(fbs[2] - refs[1])
        caught.append(float(np.interp(fbs[2] + after, time, dn)) > threshold)
    return np.array(delays), np.array(caught)


def blind_time(delays, caught):
    """Shortest delay caught above the longest delay that was lost."""
    delays = np.asarray(delays, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if delays.ndim != 1 or delays.shape != caught.shape or delays.size < 2:
        raise ValueError("delays and outcomes must be equal-length arrays of two or more trials")
    if caught.all() or not caught.any():
        raise ValueError("the trials must hold both a lost and a caught edge")
    longest_lost = delays[~caught].max()
    above = delays[caught & (delays > longest_lost)]
    if above.size == 0:
        raise ValueError("no caught edge above the longest lost one")
    return above.min()


def margin(delays, blind):
    """Least starting delay minus the blind time."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)) or not np.isfinite(blind):
        raise ValueError("need finite starting delays and a finite blind time")
    return delays.min() - blind


def cycle_mean(time, value, period, points=50):
    """Mean of value over the clock period ending at each moment, on a uniform grid.

    The running line puts clock ripple on VCTRL, which would hide a 2% settling level.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not period > 0:
        raise ValueError("need a waveform and a positive period")
    grid = np.arange(time[0], time[-1], period / points)
    if grid.size <= points:
        raise ValueError("waveform shorter than one period")
    sampled = np.interp(grid, time, value)
    window = np.convolve(sampled, np.ones(points) / points, mode="valid")
    return grid[points - 1:], window


def recovery(time, value, start, stop):
    """Time constant and 2% settling time of value after a disturbance that ends at start.

    The final level is the value at stop. The time constant is the time to fall to 1/e of
    the deviation at start, and the settling time the time after which the deviation stays
    under 2% of it, which must come in the first 80% of the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3 or not stop > start:
        raise ValueError("need a waveform and start before stop")
    final = float(np.interp(stop, time, value))
    inside = (time >= start) & (time <= stop)
    deviation = np.abs(value[inside] - final)
    moments = time[inside]
    initial = abs(float(np.interp(start, time, value)) - final)
    if deviation.size < 3 or initial <= 0:
        raise ValueError("no deviation to recover from")
    below = np.nonzero(deviation <= initial / np.e)[0]
    if below.size == 0:
        raise ValueError("the deviation never fell to 1/e")
    outside = np.nonzero(deviation > 0.02 * initial)[0]
    settled = moments[outside[-1] + 1] if outside.size else moments[0]
    if settled - start > 0.8 * (stop - start):
        raise ValueError("the deviation did not settle within 2% well before stop")
    return moments[below[0]] - start, settled - start


def kick_response(delays, kicked, base=6, final_from=8, final_to=16):
    """Delay change of each edge after a charge kick, and each change as a share of the final one.

    delays holds the line delay of consecutive edges and kicked the index of the edge that
    was in the line when the charge landed. The base is the mean of the base edges before it,
    and the final change the mean from final_from to final_to edges after it, less the base.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a one-dimensional array of finite values")
    if not (0 < base <= kicked and kicked + final_to <= delays.size and 0 < final_from < final_to):
        raise ValueError("not enough edges around the kick")
    before = delays[kicked - base:kicked].mean()
    change = delays[kicked + final_from:kicked + final_to].mean() - before
    if change == 0:
        raise ValueError("the kick left the delay unchanged")
    return change, (delays[kicked:kicked + final_from] - before) / change
