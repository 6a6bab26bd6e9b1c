#!/usr/bin/env python3
"""Types out xschem/cf_opamp.sch from the device table below.

Each row is (kind, name, (nets), sizes, reason), and the reason is placed as a
text beside the device."""
import sys

PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('inp', 'ipin'), ('inn', 'ipin'), ('outp', 'opin'), ('outn', 'opin'),
         ('senp', 'ipin'), ('senn', 'ipin'), ('cmref', 'ipin'), ('stage1cm', 'opin'), ('loadgate', 'ipin'),
         ('iref', 'ipin'), ('en', 'ipin'), ('cmrst', 'ipin')]

PAIR = 'w=640u l=1.25u ng=64 m=1'
LOAD = 'w=80u l=4u ng=8 m=1'
XC = 'w=2.4u l=4u ng=1 m=1'
N2 = 'w=96u l=2u ng=8 m=1'
P2 = 'w=100u l=0.5u ng=10 m=1'
PUNIT = 'w=20u l=1u ng=2 m=1'
TAIL = 'w=500u l=1u ng=50 m=1'
CC = 'w=54u l=54u m=1'
RZ = 'w=2u l=6u m=1 b=0'
RCM1 = 'w=0.5u l=290u m=1 b=0'
CCM1 = 'w=28u l=28u m=1'
RSEN = 'w=0.5u l=193u m=1 b=0'
CSEN = 'w=20u l=20u m=1'
CMPAIR = 'w=20u l=1u ng=2 m=1'
CMN = 'w=4u l=2u ng=1 m=1'
CMP = 'w=4u l=1u ng=1 m=1'
RDEG = 'w=1u l=100u m=1 b=0'
CDEG = 'w=40u l=40u m=1'
RCZ = 'w=1u l=4u m=1 b=0'
CCZ = 'w=16u l=16u m=1'
NREF = 'w=8u l=4u ng=1 m=1'
NCASC = 'w=8u l=0.5u ng=1 m=1'
HEAD = 'w=400u l=0.13u ng=40 m=1'
FOOT = 'w=100u l=0.45u ng=10 m=1'
SW = 'w=4u l=0.13u ng=1 m=1'
CLN = 'w=0.5u l=0.13u ng=1 m=1'
CLP = 'w=0.5u l=0.13u ng=1 m=1'
INVP = 'w=1u l=0.13u ng=1 m=1'
INVN = 'w=1u l=0.13u ng=1 m=1'
RST = 'w=10u l=0.13u ng=1 m=1'

bias = [
    ('plv', 'MREFSW1', ('nsw', 'enb', 'iref', 'vdd'), SW, 'iref switch: about 20 mV at 10 uA'),
    ('plv', 'MREFSW2', ('ncas', 'enb', 'nsw', 'vdd'), SW, 'second switch, so iref meets two off devices in sleep'),
    ('nlv', 'MREFC', ('ncas', 'ncas', 'nbias', 'vss'), NCASC, 'cascode diode: short, sets ncas a Vgs above nbias'),
    ('nlv', 'MREF', ('nbias', 'nbias', 'vssb', 'vss'), NREF, 'reference diode: 4 um for matching to MMIR'),
    ('nlv', 'MMIR', ('nmirs', 'nbias', 'vssb', 'vss'), NREF, 'copy of MREF, same Vds through its cascode'),
    ('nlv', 'MMIRC', ('pbias', 'ncas', 'nmirs', 'vss'), NCASC, 'cascode, as MREFC'),
    ('plv', 'MPREF', ('pbias', 'pbias', 'vddh', 'vdd'), PUNIT, 'PMOS unit: 10 uA, 1 um for matching'),
]
first = [
    ('plv', 'MTAIL', ('tail', 'pbias', 'vddh', 'vdd'), TAIL,
     '25 units, 250 uA: Vdsat 0.13 V fits the 0.2 V left at ss, 1.14 V, -20 C'),
    ('plv', 'MINP', ('o1p', 'inp', 'tail', 'tail'), PAIR, 'wide and long for flicker: corner below 80 kHz, 2.6 nV white'),
    ('plv', 'MINN', ('o1n', 'inn', 'tail', 'tail'), PAIR, 'as MINP'),
    ('nlv', 'MLOADP', ('o1p', 'loadgate', 'vss', 'vss'), LOAD, 'long load: 4 um holds it to a quarter of the input flicker'),
    ('nlv', 'MLOADN', ('o1n', 'loadgate', 'vss', 'vss'), LOAD, 'as MLOADP'),
    ('nlv', 'MXP', ('o1p', 'o1n', 'vss', 'vss'), XC, 'cross-coupled: gm about half the o1 conductance, +6 dB or more'),
    ('nlv', 'MXN', ('o1n', 'o1p', 'vss', 'vss'), XC, 'as MXP'),
    ('res', 'RCM1P', ('o1p', 'stage1cm'), RCM1, '150 kohm: light load on o1, fast enough for start-up'),
    ('res', 'RCM1N', ('o1n', 'stage1cm'), RCM1, 'as RCM1P'),
    ('cap', 'CCM1P', ('o1p', 'stage1cm'), CCM1, '1.2 pF: first-stage CM loop past 5 MHz'),
    ('cap', 'CCM1N', ('o1n', 'stage1cm'), CCM1, 'as CCM1P'),
]
second = [
    ('nlv', 'MOUTNP', ('outp', 'o1p', 'vss', 'vss'), N2, '2.4x the load W/L at half its L: 230 to 270 uA over corners'),
    ('nlv', 'MOUTNN', ('outn', 'o1n', 'vss', 'vss'), N2, 'as MOUTNP'),
    ('plv', 'MOUTPP', ('outp', 'pgate2', 'vddh', 'vdd'), P2, 'short: small gate load on pgate2, 0.18 V Vdsat'),
    ('plv', 'MOUTPN', ('outn', 'pgate2', 'vddh', 'vdd'), P2, 'as MOUTPP'),
    ('res', 'RZP', ('o1p', 'millp'), RZ, '780 ohm, about twice 1/gm of MOUTNP'),
    ('res', 'RZN', ('o1n', 'milln'), RZ, 'as RZP'),
    ('cap', 'CCP', ('millp', 'outp'), CC, '4.4 pF: GBW above 50 MHz at every corner'),
    ('cap', 'CCN', ('milln', 'outn'), CC, 'as CCP'),
]
cmfb = [
    ('res', 'RSENP', ('senp', 'cms'), RSEN, '100 kohm: its lag with the pair gate settles in 0.1 us'),
    ('res', 'RSENN', ('senn', 'cms'), RSEN, 'as RSENP'),
    ('cap', 'CSENP', ('senp', 'cms'), CSEN, '0.6 pF: the pair together nine times the 0.13 pF gate on cms'),
    ('cap', 'CSENN', ('senn', 'cms'), CSEN, 'as CSENP'),
    ('plv', 'MCMTA', ('cmta', 'pbias', 'vddh', 'vdd'), PUNIT, 'one unit, 10 uA per side'),
    ('plv', 'MCMTB', ('cmtb', 'pbias', 'vddh', 'vdd'), PUNIT, 'as MCMTA'),
    ('res', 'RCMDEG', ('cmta', 'cmtb'), RDEG, '26 kohm: divides Gm by 3 at low frequency'),
    ('cap', 'CCMDEG', ('cmta', 'cmtb'), CDEG, '2.4 pF: lead between 2.5 and 7 MHz'),
    ('plv', 'MCMA', ('cmda', 'cms', 'cmta', 'cmta'), CMPAIR, 'PMOS input for 0.45 V, weak inversion'),
    ('plv', 'MCMB', ('cmdb', 'cmref', 'cmtb', 'cmtb'), CMPAIR, 'as MCMA'),
    ('nlv', 'MCMNA', ('cmda', 'cmda', 'vssb', 'vss'), CMN, 'diode, 10 uA'),
    ('nlv', 'MCMNB', ('cmdb', 'cmdb', 'vssb', 'vss'), CMN, 'as MCMNA'),
    ('nlv', 'MCMNMA', ('pgate2', 'cmda', 'vssb', 'vss'), CMN, '1:1 mirror, sinks from pgate2'),
    ('nlv', 'MCMNMB', ('cmpm', 'cmdb', 'vssb', 'vss'), CMN, '1:1 mirror'),
    ('plv', 'MCMPM', ('cmpm', 'cmpm', 'vddh', 'vdd'), CMP, 'diode, 10 uA'),
    ('plv', 'MCMPO', ('pgate2', 'cmpm', 'vddh', 'vdd'), CMP, '1:1 mirror, sources into pgate2'),
    ('res', 'RCMZP', ('pgate2', 'cmzp'), RCZ, '1 kohm nulling resistor'),
    ('res', 'RCMZN', ('pgate2', 'cmzn'), RCZ, 'as RCMZP'),
    ('cap', 'CCMZP', ('cmzp', 'outp'), CCZ, '0.38 pF CM Miller cap: CM loop at 8 to 11 MHz'),
    ('cap', 'CCMZN', ('cmzn', 'outn'), CCZ, 'as CCMZP, cancels at pgate2 for DM'),
]
power = [
    ('plv', 'MHEAD', ('vddh', 'enb', 'vdd', 'vdd'), HEAD, '4 mV at 0.84 mA, second off device of every sleep path'),
    ('nhv', 'MFOOT', ('vssb', 'en', 'vss', 'vss'), FOOT, 'thick oxide: 3 mV at the 60 uA of bias and CMFB'),
    ('plv', 'MINVP', ('enb', 'en', 'vdd', 'vdd'), INVP, 'small inverter, 2.4 ns into the MHEAD gate at ss'),
    ('nlv', 'MINVN1', ('enb', 'en', 'invm', 'vss'), INVN, 'stacked pull-down, two off devices in sleep'),
    ('nlv', 'MINVN2', ('invm', 'en', 'vss', 'vss'), INVN, 'as MINVN1'),
    ('nlv', 'MCLNB', ('nbias', 'enb', 'vssb', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLNC', ('ncas', 'enb', 'vssb', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLLG', ('loadgate', 'enb', 'vss', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLO1P', ('o1p', 'enb', 'vss', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLO1N', ('o1n', 'enb', 'vss', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLDA', ('cmda', 'enb', 'vssb', 'vss'), CLN, 'gate clamp, minimum'),
    ('nlv', 'MCLDB', ('cmdb', 'enb', 'vssb', 'vss'), CLN, 'gate clamp, minimum'),
    ('plv', 'MCLPB', ('pbias', 'en', 'vddh', 'vdd'), CLP, 'gate clamp, minimum'),
    ('plv', 'MCLPM', ('cmpm', 'en', 'vddh', 'vdd'), CLP, 'gate clamp, minimum'),
    ('plv', 'MCLPG', ('pgate2', 'en', 'vddh', 'vdd'), CLP, 'gate clamp, minimum'),
]
reset = [
    ('nlv', 'MRSTO', ('outp', 'cmrst', 'outn', 'vss'), RST, '200 ohm at tt, 420 ohm at ss, small against R2'),
    ('nlv', 'MRSTI', ('inp', 'cmrst', 'inn', 'vss'), RST, 'as MRSTO'),
]
wires = [('wire', f'CW{n.upper()}', (n, 'vss'), f'{c}f', note) for n, c, note in [
    ('tail', 20, 'strap over the wide pair and tail'), ('o1p', 10, 'pair, load and Miller routing'),
    ('o1n', 10, 'pair, load and Miller routing'), ('millp', 5, 'short'), ('milln', 5, 'short'),
    ('pgate2', 10, 'runs to both output sources'), ('cmzp', 3, 'short'), ('cmzn', 3, 'short'), ('cms', 5, 'short'),
    ('cmta', 3, 'short'), ('cmtb', 3, 'short'), ('cmda', 3, 'short'), ('cmdb', 3, 'short'), ('cmpm', 3, 'short'),
    ('pbias', 20, 'bias line to the tail and CMFB'), ('nbias', 5, 'short'), ('ncas', 5, 'short'),
    ('nmirs', 2, 'short'), ('nsw', 2, 'short'), ('vddh', 50, 'switched rail under the whole cell'),
    ('vssb', 10, 'bias and CMFB ground'), ('enb', 10, 'to every clamp and the header'), ('invm', 1, 'short')]]

GROUPS = [('Bias', 0, 0, bias), ('First stage', 0, 700, first), ('Second stage', 0, 1700, second),
          ('Common-mode feedback', 2000, 0, cmfb), ('Power-down', 2000, 1700, power), ('Reset', 2000, 2800, reset),
          ('Estimated wire loads', 4000, 0, wires)]

#!/usr/bin/env python3

SYM = {
    'nlv': ('sg13g2_pr/sg13_lv_nmos.sym', 'sg13_lv_nmos', {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)}),
    'plv': ('sg13g2_pr/sg13_lv_pmos.sym', 'sg13_lv_pmos', {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}),
    'nhv': ('sg13g2_pr/sg13_hv_nmos.sym', 'sg13_hv_nmos', {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)}),
    'phv': ('sg13g2_pr/sg13_hv_pmos.sym', 'sg13_hv_pmos', {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}),
    'res': ('sg13g2_pr/rppd.sym', 'rppd', {'P': (0, -30), 'M': (0, 30)}),
    'cap': ('sg13g2_pr/cap_cmim.sym', 'cap_cmim', {'c0': (0, -30), 'c1': (0, 30)}),
    'wire': ('capa.sym', None, {'p': (0, -30), 'm': (0, 30)}),
}


def esc(text):
    return text.replace('{', '\\{').replace('}', '\\}')


def emit(path):
    out = ['v {xschem version=3.4.8RC file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           'T {cf_opamp, typed out by scripts/opamp_schematic.py from its device table} -600 -400 0 0 0.6 0.6 {}']
    label = [0]

    def lab(x, y, net, flip):
        label[0] += 1
        out.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} sig_type=std_logic lab={net}}}')

    # ports, in the required order
    y = -200
    for net, kind in PORTS:
        out.append(f'C {{{kind}.sym}} -600 {y} 0 0 {{name=p{net} lab={net}}}')
        y += 20

    for title, x0, y0, group in GROUPS:
        out.append(f'T {{{esc(title)}}} {x0} {y0 - 90} 0 0 0.5 0.5 {{}}')
        for index, dev in enumerate(group):
            kind, name, nets, params, note = dev
            sym, model, pins = SYM[kind]
            x = x0 + 420 * (index % 4)
            yy = y0 + 260 * (index // 4)
            if kind in ('nlv', 'plv', 'nhv', 'phv'):
                d, g, s, b = nets
                pnet = {'D': d, 'G': g, 'S': s, 'B': b}
                attrs = f'name={name} {params} model={model} spiceprefix=X'
            elif kind == 'res':
                p, m = nets
                pnet = {'P': p, 'M': m}
                attrs = f'name={name} {params} model=rppd body=vss spiceprefix=X'
            elif kind == 'cap':
                p, m = nets
                pnet = {'c0': p, 'c1': m}
                attrs = f'name={name} {params} model=cap_cmim spiceprefix=X'
            else:
                p, m = nets
                pnet = {'p': p, 'm': m}
                attrs = f'name={name} m=1 value={params}'
            out.append(f'C {{{sym}}} {x} {yy} 0 0 {{{attrs}}}')
            for pin, (dx, dy) in pins.items():
                lab(x + dx, yy + dy, pnet[pin], 1 if dx > 0 or (dx == 0 and kind in ('res', 'cap', 'wire')) else 0)
            if note:
                out.append(f'T {{{esc(note)}}} {x + 60} {yy + 40} 0 0 0.25 0.25 {{}}')
    open(path, 'w').write('\n'.join(out) + '\n')


if __name__ == '__main__':
    emit(sys.argv[1] if len(sys.argv) > 1 else 'xschem/cf_opamp.sch')
