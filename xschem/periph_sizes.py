"""Device sizes of the decoder and delay-line leaves: (name, n/p, d, g, s, b, w, l, reason)."""
L = '0.13u'
STARVE_L = '0.4u'
STARVE_W = '0.85u'

def pmos(name, d, g, s, w, why, l=L):
    return (name, 'p', d, g, s, 'VDD', w, l, why)

def nmos(name, d, g, s, w, why, l=L):
    return (name, 'n', d, g, s, 'VSS', w, l, why)

SUPPLY = [('VDD', 'io'), ('VSS', 'io')]

CELLS = {
    'dec_inv': ([('A', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'Y', 'A', 'VDD', '0.6u', 'address and low predecode, settled before the clock edge, so small for leakage'),
        nmos('M2', 'Y', 'A', 'VSS', '0.3u', 'small, not timing critical'),
    ]),
    'dec_nand2': ([('A', 'in'), ('B', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'Y', 'A', 'VDD', '1u', 'rise turns the WL driver off, so it sets the WL fall'),
        pmos('M2', 'Y', 'B', 'VDD', '1u', 'same as M1'),
        nmos('M3', 'Y', 'A', 'x', '1.2u', 'A is the late input (PH), next to the output'),
        nmos('M4', 'x', 'B', 'VSS', '1.2u', 'B (PL) settles before the clock edge, so x is already low'),
    ]),
    'dec_nand3': ([('A', 'in'), ('B', 'in'), ('C', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'Y', 'A', 'VDD', '1u', 'WL fall path, one of three in parallel'),
        pmos('M2', 'Y', 'B', 'VDD', '1u', 'same as M1'),
        pmos('M3', 'Y', 'C', 'VDD', '1u', 'same as M1'),
        nmos('M4', 'Y', 'A', 'x1', '1.5u', 'A is WLEN, the late input, next to the output'),
        nmos('M5', 'x1', 'B', 'x2', '1.5u', 'three-high stack, 2x an inverter pull-down'),
        nmos('M6', 'x2', 'C', 'VSS', '1.5u', 'same as M5'),
    ]),
    'dec_phdrv': ([('A', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'Y', 'A', 'VDD', '3u', 'drives 4 row NAND2 inputs and 35 um of wire. L 0.15u halves the idle leakage', l='0.15u'),
        nmos('M2', 'Y', 'A', 'VSS', '1.2u', 'fall ends the WL, so sized for the same load'),
    ]),
    'dec_wldrv': ([('A', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'Y', 'A', 'VDD', '2.4u', 'WL load 32 access gates and 40 um of Metal1. Off in standby, L 0.15u halves its leakage', l='0.15u'),
        nmos('M2', 'Y', 'A', 'VSS', '1.2u', 'pulls the WL fully low when WLEN falls'),
    ]),
    'line_unit_rise': ([('A', 'in'), ('Y', 'out'), ('EN', 'in')] + SUPPLY, [
        pmos('M1', 'n', 'A', 'VDD', '0.6u', 'unstarved rise on reset'),
        pmos('M2', 'n', 'EN', 'VDD', '0.3u', 'EN low resets n at once, every unit in parallel'),
        nmos('M3', 'n', 'A', 'k', '0.6u', 'set edge, falls through M5'),
        nmos('M4', 'k', 'EN', 'm', '0.6u', 'opens the pull-down on reset, so M2 does not fight it'),
        nmos('M5', 'm', 'VDD', 'VSS', STARVE_W, 'starving device, gate at VDD, sets the step with the load on n', l=STARVE_L),
        pmos('M6', 'Y', 'n', 'VDD', '0.9u', 'drives the next unit or the mux'),
        nmos('M7', 'Y', 'n', 'VSS', '0.45u', 'reset edge'),
    ]),
    'line_unit_fall': ([('A', 'in'), ('Y', 'out'), ('EN', 'in')] + SUPPLY, [
        pmos('M1', 'n', 'A', 'VDD', '0.9u', 'set edge rises here, unstarved'),
        nmos('M2', 'n', 'A', 'VSS', '0.45u', 'reset edge'),
        pmos('M3', 'Y', 'n', 'VDD', '0.6u', 'unstarved rise on reset'),
        pmos('M4', 'Y', 'EN', 'VDD', '0.3u', 'EN low resets Y at once, every unit in parallel'),
        nmos('M5', 'Y', 'n', 'k', '0.6u', 'set edge, falls through M7'),
        nmos('M6', 'k', 'EN', 'm', '0.6u', 'opens the pull-down on reset, so M4 does not fight it'),
        nmos('M7', 'm', 'VDD', 'VSS', STARVE_W, 'starving device, gate at VDD, sets the step with the load on Y', l=STARVE_L),
    ]),
    'line_mux': ([('G', 'in'), ('I', 'in'), ('T', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'TB', 'T', 'VDD', '0.3u', 'static select, minimum'),
        nmos('M2', 'TB', 'T', 'VSS', '0.15u', 'static select, minimum'),
        pmos('M3', 'x', 'TB', 'VDD', '2u', 'select devices at the rails, 2x wide, so each path acts as one inverter'),
        pmos('M4', 'Y', 'G', 'x', '1u', 'group path, same size as the bypass so a group adds only its units'),
        nmos('M5', 'Y', 'G', 'u', '0.6u', 'group path'),
        nmos('M6', 'u', 'T', 'VSS', '1.2u', 'select device, 2x wide'),
        pmos('M7', 'w', 'T', 'VDD', '2u', 'select device, 2x wide'),
        pmos('M8', 'Y', 'I', 'w', '1u', 'bypass path, on the code-0 path'),
        nmos('M9', 'Y', 'I', 'v', '0.6u', 'bypass path'),
        nmos('M10', 'v', 'TB', 'VSS', '1.2u', 'select device, 2x wide'),
    ]),
    'line_enbuf': ([('A', 'in'), ('Y', 'out')] + SUPPLY, [
        pmos('M1', 'ab', 'A', 'VDD', '0.6u', 'kept small for the load on START'),
        nmos('M2', 'ab', 'A', 'VSS', '0.3u', 'same as M1'),
        pmos('M3', 'Y', 'ab', 'VDD', '2.4u', 'EN of 14 units and its wire'),
        nmos('M4', 'Y', 'ab', 'VSS', '1.2u', 'EN falls to start the reset'),
    ]),
}
