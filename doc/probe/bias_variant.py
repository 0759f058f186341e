#!/usr/bin/env python3
# usage: bias_variant.py FIRST_CELLS OUTFOLDER key=value ...
import sys, os, shutil
first = sys.argv[1]
out = sys.argv[2]
p = dict(a.split('=') for a in sys.argv[3:])
f = lambda k, d: float(p.get(k, d))
wb, lb, k = f('wb', 10), f('lb', 2), int(f('k', 16))
rb_seg, rb_l = int(f('rbn', 16)), f('rbl', 38.5)
wv, lv = f('wv', 10), f('lv', 2)
rv_seg, rv_l = int(f('rvn', 28)), f('rvl', 42)
wp = f('wp', 18)          # PTAT copy width (weight = wp/wb)
lp = f('lp', lb)
cas = int(f('cas', 0))
wm, lm = f('wm', 2), f('lm', 2)
ms3w = f('ms3w', 2)
src = open(os.path.join(first, 'opamp_bias.spice')).read().splitlines()
keep = [l for l in src if not (l.startswith('XRB') or l.startswith('XRV') or l.startswith('XMB1 ')
        or l.startswith('XMB2_') or l.startswith('XMV1 ') or l.startswith('.ends')
        or l.split()[0] in ('XMB3', 'XMB4', 'XMB6', 'XMS3'))]
new = [f'XMS3 s nb vss vss sg13_hv_nmos w={ms3w}u l=1u ng=1']
new += [f'XMB1 nb nb vss vss sg13_hv_nmos w={wb}u l={lb}u ng=1']
new += [f'XMB3 pb pb vdd vdd sg13_hv_pmos w={wm}u l={lm}u ng=1', f'XMB4 nb pb vdd vdd sg13_hv_pmos w={wm}u l={lm}u ng=1', f'XMB6 y pb vdd vdd sg13_hv_pmos w={wm}u l={lm}u ng=1']
new += [f'XMB2_{i} pb nb nr vss sg13_hv_nmos w={wb}u l={lb}u ng=1' for i in range(1, k + 1)]
new += [f'XMV1 y x vss vss sg13_hv_nmos w={wv}u l={lv}u ng=1']
nodes = ['nr'] + [f'rb{i}' for i in range(1, rb_seg)] + ['vss']
new += [f'XRB{i} {nodes[i-1]} {nodes[i]} vss rppd w=1u l={rb_l}u b=0' for i in range(1, rb_seg + 1)]
nodes = ['x'] + [f'rv{i}' for i in range(1, rv_seg)] + ['vss']
new += [f'XRV{i} {nodes[i-1]} {nodes[i]} vss rppd w=1u l={rv_l}u b=0' for i in range(1, rv_seg + 1)]
if wp > 0:
    if cas:
        new += [f'XMP1 pc nb vss vss sg13_hv_nmos w={wp}u l={lp}u ng=1', f'XMP2 ibias y pc vss sg13_hv_nmos w={wp}u l=1u ng=1']
    else:
        new += [f'XMP1 ibias nb vss vss sg13_hv_nmos w={wp}u l={lp}u ng=1']
os.makedirs(out, exist_ok=True)
open(os.path.join(out, 'opamp_bias.spice'), 'w').write('\n'.join(keep + new + ['.ends']) + '\n')
for c in ('opamp_core.spice', 'opamp.spice'):
    shutil.copy(os.path.join(first, c), out)
