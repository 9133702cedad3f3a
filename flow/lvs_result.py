#!/usr/bin/env python3
"""Verdict of a netgen LVS report: prints 'match' or 'fail' (last word) and exits 0/1.
A pass is "Circuits match uniquely." on the line(s) after "Final result" and no
"Property errors were found." anywhere (netgen's exit code is 0 either way)."""
import sys
t = open(sys.argv[1]).read() if len(sys.argv) > 1 else ''
i = t.rfind('Final result')
ok = i >= 0 and 'Circuits match uniquely.' in t[i:] and 'Property errors were found.' not in t
print('lvs: %s' % ('match' if ok else 'fail'))
sys.exit(0 if ok else 1)
