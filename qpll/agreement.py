# ---------------------------------------------------------------------------
# agreement.py  model against transistor phase-error records
# ---------------------------------------------------------------------------
"""Agreement of the model's phase-step response with transistor runs.

Each record holds fb minus reference for each reference edge from the same
start. A comparison is the mean absolute difference between the two records
over the transistor run's edges, as a percentage of the mean distance of the
transistor record from a level: its first value for a short run, whose
response is how far it has moved, and zero for a run that settles.
The agreement figure is the worse of the comparisons.
"""

import numpy as np

from qpll import measure


def difference_pct(transistor, model, level=0.0):
    """Mean |model - transistor| over the transistor's edges, in percent of
    the mean |transistor - level|.

    The model must cover at least as many edges as the transistor run; its
    extra edges are not compared.
    """
    transistor = measure._samples("transistor", transistor, minimum=2)
    model = measure._samples("model", np.asarray(model, dtype=float)[:transistor.size],
                             minimum=transistor.size)
    level = measure._number("level", level)
    scale = float(np.mean(np.abs(transistor - level)))
    if scale == 0:
        raise ValueError("the transistor record never leaves its level")
    return 100.0 * float(np.mean(np.abs(model - transistor))) / scale


def agreement_pct(comparisons):
    """(name, percent) of the worst of {name: (transistor, model, level)}."""
    if not comparisons:
        raise ValueError("no comparison given")
    names = list(comparisons)
    values = [difference_pct(*comparisons[name]) for name in names]
    index, value = measure.worst(values, "max")
    return names[index], value
