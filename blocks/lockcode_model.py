#!/usr/bin/env python3
"""Python model of blocks/lockcode.v (issue 6) and vector generator.

count: 6-bit up/down counter, async active-low reset to 0, steps by one when EN=1
(DN=1: down), wraps 63+1 -> 0 and 0-1 -> 63.  D = max((count >> 2) - 2, 0).
D is combinational from count, so D after a clock edge is decode(count after it).

Usage: lockcode_model.py VECFILE [--damage]
Writes one line per cycle: "RESET_B EN DN D[5:0]" (binary) = inputs applied before the
rising edge and the D expected after it.  --damage uses a wrong formula (count/4 - 1):
the simulation against it must fail.
"""
import sys

WIDTH = 6
MOD = 1 << WIDTH


def decode(count, damage=False):
    k = 1 if damage else 2
    return max((count >> 2) - k, 0)


def step(count, reset_b, en, dn):
    if not reset_b:
        return 0
    if not en:
        return count
    return (count - 1) % MOD if dn else (count + 1) % MOD


def stimulus():
    """(reset_b, en, dn) per cycle: exhaustive over states x inputs."""
    seq = []
    seq.append((0, 0, 0))                     # reset
    # every state, every (EN, DN) combination: at each count apply all four input
    # pairs (EN=0 pairs hold, EN=1 DN=1 steps down then EN=1 DN=0 steps back up),
    # then step up; 64 steps up wraps 63 -> 0.
    for _ in range(MOD):
        seq += [(1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 1, 0)]
    # every state walked downwards, wrap 0 -> 63
    for _ in range(MOD + 3):
        seq.append((1, 1, 1))
    # reset asserted mid-count, with each input combination
    for en, dn in ((0, 0), (0, 1), (1, 0), (1, 1)):
        seq += [(1, 1, 0)] * 37 + [(0, en, dn), (1, 1, 0)]
    # down from reset: 0 -> 63 wrap immediately
    seq += [(0, 0, 0), (1, 1, 1), (1, 1, 1), (1, 1, 0), (1, 1, 0)]
    # pseudo-random tail (LCG, fixed seed)
    x = 12345
    for _ in range(400):
        x = (1103515245 * x + 12345) & 0x7fffffff
        r = (x >> 16) & 0xff
        seq.append((0 if r < 4 else 1, (r >> 3) & 1, (r >> 4) & 1))
    return seq


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    damage = '--damage' in sys.argv[2:]
    count = 0
    seen = set()
    seen_in = set()
    lines = []
    for rb, en, dn in stimulus():
        seen_in.add((count, en, dn))
        count = step(count, rb, en, dn)
        seen.add(count)
        lines.append('%d%d%d_%s' % (rb, en, dn, format(decode(count, damage), '06b')))
    assert seen == set(range(MOD)), 'not every count reached'
    assert all((c, e, d) in seen_in for c in range(MOD) for e in (0, 1) for d in (0, 1)), \
        'not every (count, EN, DN) applied'
    with open(sys.argv[1], 'w') as f:
        f.write('\n'.join(lines) + '\n')
    print('lockcode_model: %d vectors, %d counts, D values %s' % (
        len(lines), len(seen), sorted({decode(c, damage) for c in seen})))
    return 0


if __name__ == '__main__':
    sys.exit(main())
