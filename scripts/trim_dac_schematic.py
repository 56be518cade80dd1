#!/usr/bin/env python3
# Trim DAC schematic

import sys

P = dict(
    n=26,                       # units in the unit diode
    c_n=4, c_w=5.0, c_l=4.0,    # nbias copy, series stack of tail-sized devices
    pd_w=2.0, pd_l=4.0, pd_n=2,  # pfet mirror diode
    po_w=1.98, po_l=4.0, po_nf=1,  # pfet mirror output
    u_w=0.5, u_l=20.0,         # unit sink
    s_w=0.42, s_l=0.15,         # steering switches
    ln_w=0.42, lp_w=0.84, l_l=0.15,  # logic inverters
    bus=1,                      # 1: trim[5] port names, 0: trim5
)
if len(sys.argv) != 2:
    sys.exit('usage: trim_dac_schematic.py OUTPUT.sch')
out = sys.argv[1]

NFET = ('sky130_fd_pr/nfet_01v8.sym', 'nfet_01v8')
PFET = ('sky130_fd_pr/pfet_01v8.sym', 'pfet_01v8')
EXTRA = ("mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
         "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
         "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 spiceprefix=X")

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {Trim DAC} -600 -1700 0 0 0.6 0.6 {}',
         'T {Typed out by scripts/trim_dac_schematic.py. Change the script, not this schematic.} -600 -1600 0 0 0.3 0.3 {}']
count = [0]


def esc(s):
    return s.replace('{', '\\{').replace('}', '\\}')


def lab(x, y, name, flip):
    count[0] += 1
    lines.append('C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, count[0], name))


def text(x, y, s):
    lines.append('T {%s} %g %g 0 0 0.25 0.25 {}' % (esc(s), x, y))


def fet(kind, name, x, y, d, g, s, b, w, l, nf=1, note=''):
    sym, model = kind
    lines.append('C {%s} %g %g 0 0 {name=%s L=%g W=%g nf=%d model=%s %s}' % (sym, x, y, name, l, w, nf, model, EXTRA))
    if kind is PFET:
        lab(x + 20, y + 30, d, 1); lab(x + 20, y - 30, s, 1)
    else:
        lab(x + 20, y - 30, d, 1); lab(x + 20, y + 30, s, 1)
    lab(x - 20, y, g, 0); lab(x + 20, y, b, 1)
    if note:
        text(x + 120, y - 20, note)


def bit(k):
    return ('trim[%d]' % k) if P['bus'] else ('trim%d' % k)


# ports in subcircuit order
ports = [('iopin', 'vdd'), ('iopin', 'vss')] + [('ipin', bit(k)) for k in range(5, -1, -1)] + \
        [('ipin', 'trim_mode'), ('iopin', 'n1'), ('iopin', 'diode'), ('ipin', 'nbias')]
for i, (sym, name) in enumerate(ports):
    lines.append('C {%s.sym} %g %g 0 0 {name=p%d lab=%s}' % (sym, -600, -800 + 40 * i, i + 1, name))

# local reference
chain = ['pref'] + ['ref%d' % i for i in range(1, P['c_n'])] + ['vss']
for i in range(P['c_n']):
    fet(NFET, 'MR1_%d' % i, -600, -1400 + 120 * i, chain[i], 'nbias', chain[i + 1], 'vss', P['c_w'], P['c_l'], 1,
        ('%d in series, each sized as the first-stage tail (W=%g L=%g), so the copy tracks the tail current over process' % (P['c_n'], P['c_w'], P['c_l'])) if i == 0 else '')
for i in range(P['pd_n']):
    fet(PFET, 'MR2_%d' % i, 0 + 300 * i, -600, 'pref', 'pref', 'vdd', 'vdd', P['pd_w'], P['pd_l'], 1,
        ('Mirror diode, %d units of W=%g L=%g, output copies 1/%d' % (P['pd_n'], P['pd_w'], P['pd_l'], P['pd_n'])) if i == 0 else '')
fet(PFET, 'MR3', 0, -400, 'nunit', 'pref', 'vdd', 'vdd', P['po_w'], P['po_l'], P['po_nf'],
    'W=%g against W=%g units centres the step in its window at every corner' % (P['po_w'], P['pd_w']))
for i in range(P['n']):
    fet(NFET, 'MR4_%d' % i, -1200 + 250 * (i % 6), -200 + 120 * (i // 6), 'nunit', 'nunit', 'vss', 'vss', P['u_w'], P['u_l'], 1,
        ('Unit diode, %d units, each output unit copies 1/%d of the mirror current' % (P['n'], P['n'])) if i == 0 else '')

# binary weighted unit groups
y = 0
for k in range(5):
    for i in range(2 ** k):
        x = 800 + 250 * (i % 8)
        yy = y + 120 * (i // 8)
        fet(NFET, 'MU%d_%d' % (k, i), x, yy, 'g%d' % k, 'nunit', 'vss', 'vss', P['u_w'], P['u_l'], 1,
            (('Bit 0, one unit. W=%g L=%g keeps the unit in moderate inversion near 14 nA. The W=0.42 L=20 bin fails the model check at ss (Pclm < 0)' % (P['u_w'], P['u_l'])) if k == 0 else 'Bit %d, %d units' % (k, 2 ** k)) if i == 0 else '')
    y += 120 * ((2 ** k + 7) // 8) + 60

# half LSB cell
fet(NFET, 'MH1', 800, y, 'gh', 'nunit', 'hmid', 'vss', P['u_w'], P['u_l'], 1,
    'Half LSB, two units in series act as one unit of twice the length')
fet(NFET, 'MH2', 800, y + 120, 'hmid', 'nunit', 'vss', 'vss', P['u_w'], P['u_l'], 1, '')

# steering switches
ys = -800
for k in range(5):
    fet(NFET, 'MS%d' % k, 3200, ys, 'active', 'on%d' % k, 'g%d' % k, 'vss', P['s_w'], P['s_l'], 1,
        'Minimum switch, cascodes the units' if k == 0 else '')
    fet(NFET, 'MD%d' % k, 3700, ys, 'vdd', 'off%d' % k, 'g%d' % k, 'vss', P['s_w'], P['s_l'], 1,
        'Dump to vdd keeps the unit current flowing' if k == 0 else '')
    ys += 150
fet(NFET, 'MP', 3200, ys, 'n1', 'positive', 'active', 'vss', P['s_w'], P['s_l'], 1,
    'Positive code sinks from n1, minimum size keeps the load on n1 near 3 fF')
fet(NFET, 'MN', 3700, ys, 'diode', 'negative', 'active', 'vss', P['s_w'], P['s_l'], 1, 'Negative code sinks from diode, minimum size')
ys += 150
fet(NFET, 'MHS', 3200, ys, 'half', 'mode', 'gh', 'vss', P['s_w'], P['s_l'], 1, 'Half LSB on in trim mode, minimum size')
fet(NFET, 'MHD', 3700, ys, 'vdd', 'mode_b', 'gh', 'vss', P['s_w'], P['s_l'], 1, 'Minimum size')
ys += 150
fet(NFET, 'MHP', 3200, ys, 'diode', 'positive', 'half', 'vss', P['s_w'], P['s_l'], 1,
    'Half LSB goes to the node opposite to the sign, minimum size')
fet(NFET, 'MHN', 3700, ys, 'n1', 'negative', 'half', 'vss', P['s_w'], P['s_l'], 1, 'Minimum size')

# input buffers
yl = -800
pairs = [(bit(k), 'off%d' % k, 'on%d' % k) for k in range(5)] + [(bit(5), 'positive', 'negative'), ('trim_mode', 'mode_b', 'mode')]
for j, (a, b, c) in enumerate(pairs):
    for m, (i, o) in enumerate([(a, b), (b, c)]):
        x = 4600 + 500 * m
        fet(PFET, 'MI%d_%dp' % (j, m), x, yl, o, i, 'vdd', 'vdd', P['lp_w'], P['l_l'], 1,
            'Input buffers, minimum inverters' if j == 0 and m == 0 else '')
        fet(NFET, 'MI%d_%dn' % (j, m), x, yl + 100, o, i, 'vss', 'vss', P['ln_w'], P['l_l'], 1, 'Minimum size' if j == 0 and m == 0 else '')
    yl += 250

open(out, 'w').write('\n'.join(lines) + '\n')
