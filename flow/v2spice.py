#!/usr/bin/env python3
"""Structural Verilog (Yosys / OpenROAD write_verilog) -> SPICE netlist for LVS.

v2spice.py NETLIST.v TOP OUT.spice CELL.cdl... : every instance becomes an X line with
its pins in the order of the cell's .SUBCKT line in the CDL; the CDLs are copied in
front.  Bus ports are expanded bit by bit (D[0] ...).  An unconnected pin gets a net of
its own.  Power pins must be explicit (OpenROAD write_verilog -include_pwr_gnd).
"""
import re
import sys


def read_cdl(paths):
    pins, text = {}, []
    for p in paths:
        t = open(p).read()
        text.append(t)
        for m in re.finditer(r'^\.SUBCKT\s+(\S+)\s+([^\n]*)$', t, re.M | re.I):
            pins[m.group(1)] = m.group(2).split()
    return pins, '\n'.join(text)


def net(n):
    n = n.strip()
    if n.startswith('\\'):
        n = n[1:]
    return n.replace(' ', '')


def parse(path, top):
    src = open(path).read()
    src = re.sub(r'//[^\n]*', '', src)
    src = re.sub(r'/\*.*?\*/', '', src, flags=re.S)
    m = re.search(r'\bmodule\s+%s\s*\((.*?)\);(.*?)\bendmodule' % re.escape(top), src, re.S)
    if not m:
        sys.exit('v2spice: module %s not found' % top)
    body = m.group(2)
    order = [net(p) for p in m.group(1).split(',') if p.strip()]
    width = {}
    for d in re.finditer(r'\b(input|output|inout)\s+(?:wire\s+)?(\[(\d+):(\d+)\]\s*)?([^;]+);', body):
        for name in d.group(5).split(','):
            name = net(name)
            width[name] = (int(d.group(3)), int(d.group(4))) if d.group(2) else None
    ports = []
    for p in order:
        w = width.get(p)
        if w is None:
            ports.append(p)
        else:
            hi, lo = w
            step = -1 if hi >= lo else 1
            ports += ['%s[%d]' % (p, i) for i in range(hi, lo + step, step)]
    insts = []
    stmt = re.compile(r'(\\?[\w$]+)\s+(\\\S+\s|[\w$]+)\s*\((.*?)\)\s*;', re.S)
    for s in stmt.finditer(body):
        cell, name, conns = s.group(1), net(s.group(2)), s.group(3)
        if cell in ('input', 'output', 'inout', 'wire', 'assign', 'module'):
            continue
        pins = {}
        for c in re.finditer(r'\.(\w+)\s*\(\s*([^()]*?)\s*\)', conns):
            pins[c.group(1)] = net(c.group(2)) if c.group(2).strip() else None
        insts.append((cell, name, pins))
    if re.search(r'\bassign\b', body):
        sys.exit('v2spice: assign statements are not supported')
    return ports, insts


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    vpath, top, out = sys.argv[1:4]
    cellpins, cdltext = read_cdl(sys.argv[4:])
    ports, insts = parse(vpath, top)
    # SPICE (and netgen) names are case-insensitive: a net that differs from another only
    # in case (port I1, wire i1) would be merged with it.  Rename the non-port one.
    seen = {p.lower(): p for p in ports}
    rename = {}
    for cell, name, pins in insts:
        for n in pins.values():
            if n is None or n in rename:
                continue
            k = n.lower()
            if k in seen and seen[k] != n:
                new = n + '__case'
                while new.lower() in seen:
                    new += '_'
                rename[n] = new
                seen[new.lower()] = new
            else:
                seen.setdefault(k, n)
    insts = [(c, nm, {p: rename.get(n, n) for p, n in pins.items()}) for c, nm, pins in insts]
    lines = ['* %s: from %s by flow/v2spice.py' % (top, vpath), cdltext,
             '.SUBCKT %s %s' % (top, ' '.join(ports))]
    nc = 0
    for cell, name, pins in insts:
        if cell not in cellpins:
            sys.exit('v2spice: no CDL for cell %s (instance %s)' % (cell, name))
        nets = []
        for p in cellpins[cell]:
            n = pins.get(p)
            if n is None:
                nc += 1
                n = 'nc_%s_%s' % (name, p)
            nets.append(n)
        lines.append('X%s %s %s' % (name, ' '.join(nets), cell))
    lines.append('.ENDS %s' % top)
    open(out, 'w').write('\n'.join(lines) + '\n')
    print('v2spice: %d instances, %d ports, %d unconnected pins, %d nets renamed (case)' % (
        len(insts), len(ports), nc, len(rename)))


if __name__ == '__main__':
    main()
