import math

import numpy as np

from measure import MeasureError
from measure.fit import record
from measure.step import settling


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def settling_times(time, values, instants, band):
    """Settling time of each step in one record, in seconds.

    The step at instants[i] is judged up to instants[i + 1], the last one up to the end of the data,
    each against its own final value.
    """
    time, values = record(time, values, "settling")
    instants = [_finite(instant, "a step instant") for instant in instants]
    if not instants or any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise MeasureError("settling: the step instants must be given in increasing order")
    ends = instants[1:] + [time[-1]]
    times = []
    for start, end in zip(instants, ends):
        inside = time <= end
        times.append(settling(time[inside], values[inside], start, band))
    return times


def relative_error_pct(model, reference):
    """Model against reference, in % of the reference."""
    model = _finite(model, "the model's figure")
    reference = _finite(reference, "the reference figure")
    if reference == 0:
        raise MeasureError("the reference figure is zero")
    return 100 * (model - reference) / reference


def difference_db(model, reference):
    """Model minus reference, both in dB."""
    return _finite(model, "the model's figure") - _finite(reference, "the reference figure")


def worst(errors):
    """The signed error of largest magnitude."""
    errors = [_finite(error, "an error") for error in errors]
    if not errors:
        raise MeasureError("no errors to judge")
    return max(errors, key=abs)


def worst_relative_pct(models, references):
    """The worst of the model's relative errors against the reference, figure by figure, in %."""
    models, references = list(models), list(references)
    if len(models) != len(references):
        raise MeasureError(f"{len(models)} figures of the model against {len(references)} references")
    return worst(relative_error_pct(model, reference) for model, reference in zip(models, references))
