"""Full-scale trim search, once per part at 1.8 V and 27 C."""

TRIM_CODES = 16


class TrimError(ValueError):
    """The search could not run."""


def search(power_dbm, target_dbm, bits=4):
    """Smallest trim code whose top-code power reaches the target.

    power_dbm(code) simulates or measures one trim code. Power rises with the
    code, so each step halves the range from the top: `bits` evaluations in
    all. Returns (code, steps), where steps lists (code, dBm) in order.
    """
    if bits < 1 or (1 << bits) != TRIM_CODES:
        raise TrimError(f"{bits} bits do not span {TRIM_CODES} trim codes")
    code = TRIM_CODES - 1
    steps = []
    for bit in reversed(range(bits)):
        trial = code - (1 << bit)
        if trial < 0:
            continue
        power = power_dbm(trial)
        if power is None or power != power:
            raise TrimError(f"no power figure at trim {trial}")
        steps.append((trial, power))
        if power >= target_dbm:
            code = trial
    return code, steps
