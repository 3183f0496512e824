"""Decision instant of the 16 drivers in the macro: the latest time on SAE's edge at which a change of the
bitlines still changes the outcome.

    python3 benches/decision.py

The selected wordline is held low by a source, so no cell pulls the bitlines. Each column's bitlines are set by
sources at the read's own common mode and let go through switches shortly before SAE rises, so SAE's kick and the
latch's own charge act on floating bitlines as in a read. First each driver's flip point is bisected on the
floating bitlines. Then a differential charge step is added well ahead of SAE, and the split that it leaves once
it has spread onto the latch nodes is measured. From half that step beyond the flip point on either side, the
same step toward the other side is added at a time that is bisected across SAE's edge: the latest time at which it
still turns the outcome is where the bitlines' weight in the decision has fallen to a half.
"""

import re
import statistics
import sys

import macro as m
import post
import search

# A mid-range code, as in the offset runs
CODE = 8
WORD = 0

# The sources let go this long before SAE reaches 5% of the supply.
RELEASE_LEAD_S = search.RELEASE_LEAD_S

# The runs stop this long after SAE 50%, when every latch has resolved at every corner.
SETTLE_NS = 0.6

# Flip points bisected from +-span in steps, to 0.625 mV
SPAN_V = 0.04
STEPS = 7

# Charge added to BL and taken from BLB in a 10 ps triangle (search.STEP_WIDTH_S). The bitline shows about twice
# its final step at first, until the access device has shared it with the latch node; the step that counts is the split it leaves
# STEP_SETTLE_S later, about 5 mV.
STEP_CHARGE_C = 1.5e-16
STEP_SETTLE_S = 60e-12

# The time bisection starts from half a step beyond the flip point. Started at the flip point itself, a latch
# stays near balance long enough that the off access device's own capacitance still steers it after SAE 90%
# (seen at ff and in a mismatch sample at ss hot), so there is no latest time to find.

# The step time is bisected between the release and SAE 90%, to under 5 ps.
TIME_STEPS = 6


def sae_time(wave, vdd, share, start, stop):
    """Time at which SAE first rises through share of the supply, or an error."""
    time = m.crossing(wave, share * vdd, start, stop, rising=True)
    if time is None:
        raise RuntimeError(f"SAE does not reach {share * 100:.0f}% of the supply in the read")
    return time


def level_at(wave, time, vdd):
    """SAE's level at time, as a share of the supply."""
    return m.value_at(wave, time) / vdd


def bisect(low, high, outcomes, probe):
    """One bisection step per column: probe[j] moves to high[j] where the outcome was 1 and to low[j] where it
    was 0. Returns the new (low, high)."""
    if not len(low) == len(high) == len(outcomes) == len(probe):
        raise ValueError("the bisection's lists differ in length")
    low, high = list(low), list(high)
    for j, (one, point) in enumerate(zip(outcomes, probe)):
        if one:
            high[j] = point
        else:
            low[j] = point
    return low, high


def biased(low, high, sizes, sign):
    """Splits half a step beyond each bracketed flip point, on the side that a step of this sign must turn."""
    return [(a + b) / 2 - sign * size / 2 for a, b, size in zip(low, high, sizes)]


def outcomes(waves, time, columns=m.BITS):
    """1 where the driver of column j resolved with SA_Q above SA_QB at time (BL won), else 0."""
    found = []
    for j in range(columns):
        q, qb = m.value_at(waves[f"xdut.sa_q{j}"], time), m.value_at(waves[f"xdut.sa_qb{j}"], time)
        found.append(int(q > qb))
    return found


class Decision(search.Bench):
    def __init__(self, context):
        super().__init__(context)
        self.floating = search.floating_column(self.netlist)
        self.memory = search.worst_case_memory(WORD, m.CHECKERBOARD)
        self.read_cycles = [m.Cycle("read", WORD, trim=CODE)]

    def read(self, stem, columns, timing, probes=()):
        """One read at CODE; returns its waveforms."""
        names = ["xdut.sae", *(f"xdut.sa_q{j}" for j in range(m.BITS)), *(f"xdut.sa_qb{j}" for j in range(m.BITS)), *probes]
        netlist = self.floating if columns else self.netlist
        waves, _ = self.simulate(self.read_cycles, CODE, self.memory, m.inverse(m.CHECKERBOARD), names, timing=timing,
                                 top=(f"{stem}.spice", netlist, search.held_top(columns, WORD)))
        return waves

    def reference(self):
        """A read with the wordline held and no sources: SAE's edge and each column's common level at release."""
        timing = m.Timing()
        edge, stop = timing.rise(0) * 1e-9, timing.sample(0) * 1e-9
        waves = self.read("reference", None, timing, post.bitline_probes())
        start = sae_time(waves["xdut.sae"], self.vdd, 0.05, edge, stop)
        half = sae_time(waves["xdut.sae"], self.vdd, 0.5, edge, stop)
        late = sae_time(waves["xdut.sae"], self.vdd, 0.9, edge, stop)
        release = start - RELEASE_LEAD_S
        common = [(m.value_at(waves[m.bitline(j)], release) + m.value_at(waves[m.bitline(j, "blb")], release)) / 2
                  for j in range(m.BITS)]
        print(f"note: SAE 5%, 50% and 90% at {(start - edge) * 1e9:.4f}, {(half - edge) * 1e9:.4f} and "
              f"{(late - edge) * 1e9:.4f} ns after the clock; bitlines let go at {(release - edge) * 1e9:.4f} ns, "
              f"common level {min(common):.4f} to {max(common):.4f} V")
        short = m.Timing(period_ns=(half - edge) * 1e9 + SETTLE_NS)
        return {"edge": edge, "release": release, "late": late, "common": common, "timing": short}

    def columns(self, ref, split, step_at=None, charge=0.0):
        later = ref["late"] + 1e-9
        return {"split": split, "common": ref["common"], "release": [ref["release"]] * m.BITS,
                "step_at": step_at or [later] * m.BITS, "step_charge": [charge] * m.BITS}

    def flip_points(self, ref):
        low, high = [-SPAN_V] * m.BITS, [SPAN_V] * m.BITS
        stop = ref["timing"].rise(1) * 1e-9 - 0.01e-9
        for step in range(STEPS):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            waves = self.read(f"flip{step}", self.columns(ref, middle), ref["timing"])
            low, high = bisect(low, high, outcomes(waves, stop), middle)
        if any(a == -SPAN_V or b == SPAN_V for a, b in zip(low, high)):
            raise RuntimeError(f"a flip point lies outside +-{SPAN_V * 1e3:.0f} mV on floating bitlines")
        return low, high

    def step_run(self, stem, ref, bias, times, sign, probes=()):
        charge = sign * STEP_CHARGE_C
        waves = self.read(stem, self.columns(ref, bias, times, charge), ref["timing"], probes)
        return waves, outcomes(waves, ref["timing"].rise(1) * 1e-9 - 0.01e-9)

    def step_sizes(self, ref, low, high):
        """The split that the step leaves on each column's bitlines, added at the flip point well ahead of SAE."""
        at = [ref["release"] + 20e-12] * m.BITS
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        waves, _ = self.step_run("size", ref, middle, at, +1, post.bitline_probes())
        sizes = step_sizes(waves, at[0])
        if min(sizes) <= 4 * max(b - a for a, b in zip(low, high)):
            raise RuntimeError(f"the step leaves only {min(sizes) * 1e3:.2f} mV, too little against the flip points' brackets")
        return sizes

    def decision_times(self, ref, low, high, sizes, sign):
        """Latest step time at which the step still sets each driver's outcome, from half a step beyond the flip
        point on the side opposite the step."""
        bias, wanted = biased(low, high, sizes, sign), int(sign > 0)
        early, late = [ref["release"] + 20e-12] * m.BITS, [ref["late"]] * m.BITS
        name = "up" if sign > 0 else "down"
        _, found = self.step_run(f"{name}_early", ref, bias, early, sign)
        if any(f != wanted for f in found):
            raise RuntimeError(f"a step {name} right after the release did not set every driver's outcome")
        _, found = self.step_run(f"{name}_late", ref, bias, late, sign)
        if any(f == wanted for f in found):
            raise RuntimeError(f"a step {name} at SAE 90% still set a driver's outcome")
        for step in range(TIME_STEPS):
            middle = [(a + b) / 2 for a, b in zip(early, late)]
            _, found = self.step_run(f"{name}{step}", ref, bias, middle, sign)
            # where the step lost, the decision lies earlier
            early, late = bisect(early, late, [int(f != wanted) for f in found], middle)
        return [(a + b) / 2 for a, b in zip(early, late)]

    def measure(self):
        ref = self.reference()
        low, high = self.flip_points(ref)
        sizes = self.step_sizes(ref, low, high)
        up = self.decision_times(ref, low, high, sizes, +1)
        down = self.decision_times(ref, low, high, sizes, -1)
        waves = self.read("edge", self.columns(ref, biased(low, high, sizes, +1)), ref["timing"])
        sae = waves["xdut.sae"]
        edge = ref["edge"]
        half = sae_time(sae, self.vdd, 0.5, edge, ref["late"] + 1e-9)
        times = [min(a, b) for a, b in zip(up, down)]
        levels = [level_at(sae, t, self.vdd) * 100 for t in times]
        for j in range(m.BITS):
            print(f"flip_mv_{j} = {(low[j] + high[j]) / 2 * 1e3:.2f}")
            print(f"decision_level_pct_{j} = {levels[j]:.1f}")
            print(f"note: column {j} decides {(up[j] - half) * 1e12:.1f} ps (step up) and {(down[j] - half) * 1e12:.1f} ps "
                  f"(step down) from SAE 50%, SAE at {level_at(sae, up[j], self.vdd) * 100:.1f}% and "
                  f"{level_at(sae, down[j], self.vdd) * 100:.1f}%")
        print(f"step_mv = {min(sizes) * 1e3:.2f}")
        print(f"decision_ps = {(statistics.median(times) - edge) * 1e12:.1f}")
        print(f"decision_before_sae50_ps = {(half - min(times)) * 1e12:.1f}")
        print(f"decision_level_pct_min = {min(levels):.1f}")
        print(f"decision_level_pct_median = {statistics.median(levels):.1f}")
        print(f"decision_level_pct_max = {max(levels):.1f}")
        print(f"flip_mean_mv = {statistics.mean((a + b) / 2 for a, b in zip(low, high)) * 1e3:.2f}")


def step_sizes(waves, at):
    """The split change that a step at time at leaves on each column's bitlines, BL minus BLB (V)."""
    before, after = at - 2e-12, at + STEP_SETTLE_S
    sizes = []
    for j in range(m.BITS):
        split = lambda t: m.value_at(waves[m.bitline(j)], t) - m.value_at(waves[m.bitline(j, "blb")], t)
        sizes.append(split(after) - split(before))
    return sizes


def main(argv):
    if argv:
        raise SystemExit("usage: decision.py")
    bench = Decision(m.signoff_context())
    bench.measure()
    print(f"cycles = {bench.cycles}")


if __name__ == "__main__":
    main(sys.argv[1:])
