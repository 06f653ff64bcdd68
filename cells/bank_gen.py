# ==============================================================================
# bank_gen.py  Types out bank.spice and tank.spice
# ==============================================================================

from pathlib import Path

# Sizes
P = dict(side=3.28, sw_w=7.0, sw_nf=3, res_l=50, nfix=19, drv_n=1.0, drv_p=2.0)
# Unit side of each bit. The low bits carry more fixed parasitic per unit
# (switch edges, gate and bias wiring), so their units are a little larger
# to hold the binary weights. Keep bt(bit_side) in layout/banktank.tcl equal.
BIT_SIDE = {0: 3.36, 1: 3.31, 2: 3.30, 3: P['side']}
out = Path(__file__).parent

RULE = '* ' + '=' * 78
SEC = '* ' + '-' * 78


def fmt(v):
    return ('%.3f' % v).rstrip('0').rstrip('.')


def junction(w, nf):
    wf = w / nf
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return ['ad=' + fmt(nd * wf * 0.29), 'as=' + fmt(ns * wf * 0.29),
            'pd=' + fmt(2 * nd * (wf + 0.29)), 'ps=' + fmt(2 * ns * (wf + 0.29))]


def table(rows):
    """Align token rows in columns; a row given as a string is kept as is."""
    toks = [r for r in rows if not isinstance(r, str)]
    width = {}
    for r in toks:
        for i, t in enumerate(r):
            width[i] = max(width.get(i, 0), len(t))
    lines = []
    for r in rows:
        if isinstance(r, str):
            lines.append(r)
        else:
            lines.append('  '.join(t.ljust(width[i]) for i, t in enumerate(r)).rstrip())
    return lines


def mos(name, d, g, s, b, model, w, nf, cont_indent):
    head = [name, d, g, s, b, model, 'w=' + fmt(w), 'l=0.15', 'nf=%d' % nf]
    return head, '+' + ' ' * (cont_indent - 1) + '  '.join(junction(w, nf))


def section(lines, title):
    lines += ['', SEC, '* ' + title, SEC]


side, sw_w, sw_nf = P['side'], P['sw_w'], P['sw_nf']
cunit = 2.0 * (side + 0.15) ** 2

b = [RULE, '* bank.spice  Four-bit MIM tuning bank, typed out by bank_gen.py', RULE]
section(b, 'Unit capacitor')
b += ['.subckt bank_unit top bottom',
      'XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=%s  l=%s' % (fmt(side), fmt(side)),
      '* %.0f fF, with the coupling of its shielded track to the output, makes a'
      % cunit,
      '* step of about 25 fF per side once the off switch is in series',
      '.ends']
for k in (0, 1, 2):
    if BIT_SIDE[k] != side:
        b += ['.subckt bank_unit%d top bottom' % k,
              'XCu  top  bottom  sky130_fd_pr__cap_mim_m3_1  w=%s  l=%s'
              % (fmt(BIT_SIDE[k]), fmt(BIT_SIDE[k])),
              '.ends']
b += ['* The units of bits 0 to 2 are a little larger than bank_unit, because',
      '* those bits carry more fixed parasitic per unit (switch edges, gate and',
      '* bias wiring) that does not add to their step.',
      '* Every unit has its top plate on the switch node, or on mid in the fixed',
      '* tank, in both halves. The met3 bottom plate and its substrate',
      '* capacitance then sit on the outputs, where they add to the fixed',
      '* capacitance rather than to the off capacitance of a bit.',
      '',
      '.subckt bank outp outn code3 code2 code1 code0 vdd vss']

section(b, 'Bit drivers')
for k in range(4):
    rows = []
    for name, d, g, s, model, w in (
            ('XMh%dn' % k, 'hold%d' % k, 'code%d' % k, 'vss', 'nfet', P['drv_n']),
            ('XMh%dp' % k, 'hold%d' % k, 'code%d' % k, 'vdd', 'pfet', P['drv_p']),
            ('XMg%dn' % k, 'gate%d' % k, 'hold%d' % k, 'vss', 'nfet', P['drv_n']),
            ('XMg%dp' % k, 'gate%d' % k, 'hold%d' % k, 'vdd', 'pfet', P['drv_p'])):
        head, tail = mos(name, d, g, s, s, 'sky130_fd_pr__%s_01v8' % model, w, 1, 7)
        rows += [head, tail]
    b += table(rows)
    if k < 3:
        b.append('')
b += ['* Minimum inverters are enough because every load is static. hold is the',
      '* inverse of the code bit and biases both switch terminals through the',
      '* resistors. An off switch then sits at Vgs = -vdd with its junctions',
      '* reverse biased by vdd.']

for k in (3, 2, 1, 0):
    n = 2 ** k
    section(b, 'Bit %d' % k)
    unit = 'bank_unit' if BIT_SIDE[k] == side else 'bank_unit%d' % k
    rows = [['Xu%dp%d' % (k, i), 'left%d' % k, 'outp', unit] for i in range(1, n + 1)]
    rows += [['Xu%dn%d' % (k, i), 'right%d' % k, 'outn', unit] for i in range(1, n + 1)]
    b += table(rows)
    b.append('')
    rows = []
    for i in range(1, n + 1):
        head, tail = mos('XMs%d_%d' % (k, i), 'left%d' % k, 'gate%d' % k, 'right%d' % k,
                         'vss', 'sky130_fd_pr__nfet_01v8', sw_w, sw_nf, 8)
        rows += [head, tail]
    b += table(rows)
    if k == 3:
        b += ['* %s um per unit pair puts bit 3 near 14 Ohm. Three fingers give both'
              % fmt(sw_w),
              '* terminals the same junction.']
    b.append('')
    rl = fmt(P['res_l'] * n)
    b += table([['XRl%d' % k, 'left%d' % k, 'hold%d' % k, 'vss', 'sky130_fd_pr__res_high_po', 'w=0.35', 'l=' + rl],
                ['XRr%d' % k, 'right%d' % k, 'hold%d' % k, 'vss', 'sky130_fd_pr__res_high_po', 'w=0.35', 'l=' + rl]])
    if k == 3:
        b += ['* The length doubles with the bit to keep the poly parasitic per unit',
              '* pair equal, because a shared fixed parasitic would shrink the low bits',
              '* and break the binary weights.']
b += ['', '.ends']

t = [RULE, '* tank.spice  Fixed tank capacitor, typed out by bank_gen.py', RULE, '',
     '.subckt tank outp outn vdd vss']
section(t, 'Fixed units')
t += ['* bank_unit is defined in bank.spice, which must be included too. Each pair',
      '* adds one unit per side and lowers the band by about 32 MHz. The band is',
      '* centred by adding or removing whole pairs (%d now).' % P['nfix']]
rows = []
for i in range(1, P['nfix'] + 1):
    rows += [['Xf%dp' % i, 'mid', 'outp', 'bank_unit'], ['Xf%dn' % i, 'mid', 'outn', 'bank_unit']]
t += table(rows)
section(t, 'Mid-node bias')
t += ['XRmid  mid  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=%s' % fmt(P['res_l'])]
t += ['', '.ends']

open(out / 'bank.spice', 'w').write('\n'.join(b) + '\n')
open(out / 'tank.spice', 'w').write('\n'.join(t) + '\n')
