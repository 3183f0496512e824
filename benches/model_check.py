"""Rules that judge the calibration on the model against the transistors' own reads of the same die."""

from dataclasses import dataclass, field

# daecol_cal raises error when a polarity fails at this code or above
HIGHEST_FAILING_CODE = 13


@dataclass
class Outcome:
    """What the check found: the model's failing code (None after its calibration raised error), the
    transistors' failing code (None where they read every code down to 0 right), whether code 0 read right in
    either polarity on transistors, the worst split error at the decision instant (V), the offsets' resolution
    (V), and each disagreeing read as (code, the transistors' least margin there in V)."""
    model_code: int
    transistor_code: int
    code0_right: bool
    split_error: float
    resolution: float
    disagreements: list = field(default_factory=list)


def failures(outcome):
    """The reasons the run fails, empty where the model's code stands."""
    found = []
    if outcome.model_code is None:
        return ["the calibration on the model raised error"]

    if outcome.code0_right or outcome.transistor_code is None:
        found.append("code 0 reads right on transistors, so daecol_cal would raise error on this die")
    elif outcome.transistor_code > HIGHEST_FAILING_CODE:
        found.append(f"the transistors fail at code {outcome.transistor_code}, so daecol_cal would raise error")
    if outcome.transistor_code is not None and abs(outcome.transistor_code - outcome.model_code) > 1:
        found.append(f"the transistors fail at code {outcome.transistor_code} and the model at {outcome.model_code}")

    allowed = outcome.split_error + outcome.resolution
    for code, margin in outcome.disagreements:
        if abs(margin) > allowed:
            found.append(f"the disagreement at code {code} is not explained: the transistors' margin there is "
                         f"{margin * 1e3:.2f} mV against the model's error of {outcome.split_error * 1e3:.2f} mV "
                         f"and the offsets' resolution of {outcome.resolution * 1e3:.2f} mV")
    return found


def transistor_code(fails_by_code):
    """The highest code whose reads failed, from {code: any read wrong}, where the reads run down from the
    lowest passing code or up from the highest failing one. None where every code read, down to 0, passed."""
    failing = [code for code, failed in fails_by_code.items() if failed]
    if not failing:
        if 0 not in fails_by_code:
            raise ValueError("no code failed and code 0 was not read")
        return None
    highest = max(failing)
    passing_above = [code for code, failed in fails_by_code.items() if not failed and code > highest]
    if highest < 15 and highest + 1 not in passing_above:
        raise ValueError(f"code {highest} failed but code {highest + 1} was not read passing")
    return highest
