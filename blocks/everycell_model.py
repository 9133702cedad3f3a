#!/usr/bin/env python3
"""Python model of blocks/everycell.v (issue 6) and vector generator.

Usage: everycell_model.py VECFILE [--damage]
One line per cycle: "R L I0 I1 _ Y _ QQQQ _ TT" (binary): inputs RESET_B, IN_LV, I0, I1
applied at the falling edge; Y expected before the next rising edge (combinational, with
the current state); Q[3:0] and T[1:0] expected after the rising edge.  --damage uses a
wrong next-state (d1 from OR instead of AND): the simulation against it must fail.
"""
import sys


def comb(q, lv, i0, i1, damage=False):
    q0, q1, q2, q3 = [(q >> k) & 1 for k in range(4)]
    x0 = lv
    c1, s1 = q0 & i0, q0 ^ i0
    c2, s2 = (q1 & q2) | (x0 & (q1 ^ q2)), q1 ^ q2 ^ x0
    s3, co3 = q3 ^ i1, i1 & (q3 ^ q0)
    gnt, go = q2 & i1, i1 & (1 - q2)
    x1 = s1 ^ s3
    m = c2 if q3 else c1
    n1 = 1 - (gnt | s2) if damage else 1 - (gnt & s2)
    n2 = 1 - (co3 | go)
    d = x1 | ((1 - n1) << 1) | ((1 - n2) << 2) | ((1 - m) << 3)
    return x1, d


def stimulus():
    seq = [(0, 0, 0, 0)]
    x = 2024
    for n in range(10000):
        x = (1103515245 * x + 12345) & 0x7fffffff
        r = (x >> 12) & 0xff
        rb = 0 if (r < 3 or n == 5000) else 1
        seq.append((rb, r & 1, (r >> 1) & 1, (r >> 2) & 1))
    return seq


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        return 2
    damage = '--damage' in sys.argv[2:]
    q = 0
    cover = set()
    lines = []
    for rb, lv, i0, i1 in stimulus():
        if not rb:
            q = 0           # asynchronous reset at the falling edge, held over the rising one
        y, d = comb(q, lv, i0, i1, damage)
        cover.add((q, lv, i0, i1))
        q = d if rb else 0
        lines.append('%d%d%d%d_%d_%s_10' % (rb, lv, i0, i1, y, format(q, '04b')))
    assert len(cover) == 128, 'not every (state, input) pair applied'
    with open(sys.argv[1], 'w') as f:
        f.write('\n'.join(lines) + '\n')
    states = {c[0] for c in cover}
    print('everycell_model: %d vectors, %d states reached, %d of %d (state, input) pairs' % (
        len(lines), len(states), len(cover), len(states) * 8))
    return 0


if __name__ == '__main__':
    sys.exit(main())
