"""Scratch bench of a read's sense timing: code 0 against the wordline, then two reads at a fixed code.

    python3 benches/sense.py [code]

Without an argument the code is the one given as `--at trim=N`, else 4.
"""

import sys

import macro as m
import post
import search


def main(argv):
    code = int(argv[0]) if argv else search.given_trim()
    code = 4 if code is None else code
    bench = search.Bench(m.signoff_context())

    # code 0 against the wordline (R1)
    for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
        memory = search.worst_case_memory(0, data)
        cycles = [m.Cycle("read", 0), m.Cycle("read", 1)]
        waves, timing = bench.simulate(cycles, 0, memory, m.inverse(data), ["xdut.wl0", "xdut.wl1", "xdut.sae"])
        bench.record_r1(waves, timing)
    print(f"wl_on_minus_sae_ps = {bench.r1:.1f}")

    # reads at the given code
    memory = search.worst_case_memory(0, m.CHECKERBOARD)
    cycles = [m.Cycle("read", 0), m.Cycle("read", 1)]
    probes = ["xdut.sae", "xdut.wl0", "xdut.wl1", "xdut.wlen", *post.bitline_probes()]
    waves, timing = bench.simulate(cycles, code, memory, m.inverse(m.CHECKERBOARD), probes)
    correct, _ = m.check_q(cycles, timing, waves, bench.vdd, memory, m.inverse(m.CHECKERBOARD))
    windows = post.read_windows(cycles, timing)
    print(f"correct_bits = {correct}")
    print(f"sae_edge_ps = {post.sense_edge(waves, bench.vdd, windows) * 1e12:.1f}")
    # a read that fails at a low code can end its wordline below half the supply
    try:
        print(f"wl_end_after_sae_ps = {post.wordline_end(waves, bench.vdd, cycles, timing) * 1e12:.1f}")
    except ValueError as error:
        print(f"note: {error}")
    print(f"bitline_low_mv = {post.lowest_level(waves, post.bitline_probes(), windows) * 1e3:.1f}")
    access = search.access_time(cycles, timing, waves, bench.vdd, memory, m.inverse(m.CHECKERBOARD))
    if access is not None:
        print(f"access_ns = {access:.4f}")
    print(f"cycles = {bench.cycles}")


if __name__ == "__main__":
    main(sys.argv[1:])
