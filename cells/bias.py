from sch import Cell

UNIT_L = 37.6
CHAIN = 8
VBP_UNITS = 2
VBN_UNITS = 2
VBN_MF = 120
VBP_MF = 60
NDIODE_MF = 4
PDIODE_MF = 2
BOOST_UNITS = 12

cell = Cell("bias", [("vin", "iopin"), ("vbn", "opin"), ("vbp", "opin"), ("vbc", "opin"), ("gnd", "iopin")])

# beta multiplier
cell.nmos("M_N1", d="ndiode", g="ndiode", s="gnd", b="gnd", w=4, l=4, note="mirror unit")
cell.nmos("M_N2", d="pdiode", g="ndiode", s="degen", b="gnd", w=4, l=4, mult=8,
          note="eight units, low loop gain")
cell.res_high_po("R_B", p="degen", m="gnd", b="gnd", w=0.35, l=UNIT_L, note="sets 2.5 ua")
cell.pmos("M_P1", d="ndiode", g="pdiode", s="vin", b="vin", w=4, l=4, note="mirror unit")
cell.pmos("M_P2", d="pdiode", g="pdiode", s="vin", b="vin", w=4, l=4, note="mirror unit")
cell.mim("C_NI", top="ndiode", bottom="gnd", w=30, l=30, mf=NDIODE_MF, note="rolls off loop noise, more slows the start")
cell.mim("C_PI", top="vin", bottom="pdiode", w=30, l=30, mf=PDIODE_MF, note="rolls off loop noise, more slows the start")

# vbn output
cell.pmos("M_P4", d="nmirror", g="pdiode", s="vin", b="vin", w=4, l=4, mult=VBN_UNITS, note="mirror units")
cell.nmos("M_N4", d="nmirror", g="nmirror", s="gnd", b="gnd", w=4, l=4, mult=VBN_UNITS,
          note="mirror units")
cell.res_high_po("R_FN", p="nmirror", m="vbn", b="gnd", w=0.35, l=30, note="filter, 31 kohm, its own noise stays below that it removes")
cell.mim("C_FN", top="vbn", bottom="gnd", w=30, l=30, mf=VBN_MF, note="filter")

# vbp output
cell.nmos("M_N5", d="pmirror", g="ndiode", s="copy", b="gnd", w=4, l=4, mult=8 * VBP_UNITS,
          note="copies of m_n2, degenerated for low noise")
for index in range(VBP_UNITS):
    cell.res_high_po(f"R_D{index + 1}", p="copy", m="gnd", b="gnd", w=0.35, l=UNIT_L, note="copy of r_b")
cell.pmos("M_P5", d="pmirror", g="pmirror", s="vin", b="vin", w=4, l=4, mult=4 * VBP_UNITS,
          note="four units to each 2.5 ua, the low density of m_b2")
cell.res_high_po("R_FP", p="pmirror", m="vbp", b="gnd", w=0.35, l=20, note="filter, 21 kohm, its own noise stays below that it removes")
cell.mim("C_FP", top="vin", bottom="vbp", w=30, l=30, mf=VBP_MF, note="filter to vin")

# vbc replica
cell.pmos("M_P6", d="half", g="pdiode", s="vin", b="vin", w=4, l=4, note="two units in series, half current")
cell.pmos("M_P7", d="vbc", g="pdiode", s="half", b="vin", w=4, l=4, note="two units in series, half current")
cell.nmos("M_C", d="vbc", g="vbc", s="chain0", b="gnd", w=2.5, l=0.5, note="half m_cn unit, equal density")
for index in range(CHAIN):
    bottom = "gnd" if index == CHAIN - 1 else f"chain{index + 1}"
    cell.res_high_po(f"R_C{index + 1}", p=f"chain{index}", m=bottom, b="gnd", w=0.35, l=UNIT_L,
                     note="copy of r_b, 0.4 v in all")

# loop start-up
cell.nmos("M_S", d="pdiode", g="start", s="gnd", b="gnd", w=1, l=1, note="kick")
cell.pmos("M_SP", d="start", g="ndiode", s="vin", b="vin", w=0.5, l=20, note="weak, tens of na, 0.42 um has a broken ss bin")
cell.nmos("M_SN", d="start", g="ndiode", s="gnd", b="gnd", w=4, l=4, note="mirror unit")
cell.mim("C_S", top="vin", bottom="start", w=15, l=15, note="0.45 pf against 0.12 pf of gates, start follows vin from 0 v")
cell.nmos("M_K", d="vin", g="start", s="ndiode", b="gnd", w=1, l=1, note="follower, lifts ndiode to vin - vt so c_ni needs no start current")
cell.pmos("M_TP", d="startb", g="start", s="vin", b="vin", w=1, l=0.5, note="inverter")
cell.nmos("M_TN", d="startb", g="start", s="gnd", b="gnd", w=1, l=0.5, note="inverter")

# line preset while the loop is off
# vbn goes to vin and vbp to gnd before the loop runs, because M_B3 is the only device that can
# hold vout down until M_B2, whose threshold is near 1.1 V, lifts the pass gate.
cell.pmos("M_UN", d="vbn", g="startb", s="vin", b="vin", w=200, l=0.18, nf=10,
          note="keeps c_fn up with the ramp from 0.9 v at ss, 0.15 um leaks 80 na per 10 um at ff")
cell.nmos("M_DV", d="vbp", g="start", s="gnd", b="gnd", w=20, l=0.5, nf=4,
          note="sinks the 18 ua that c_fp couples from the ramp")

# hold until the lines have settled
cell.mim("C_H", top="vin", bottom="hold", w=30, l=30, note="1.8 pf, hold follows vin from 0 v")
cell.pmos("M_HP", d="hold", g="ndiode", s="vin", b="vin", w=0.5, l=20, note="weak, tens of na, holds a slow ramp")
cell.nmos("M_HE", d="hold", g="startb", s="hold_source", b="gnd", w=1, l=0.5, note="counts from the loop start")
cell.nmos("M_HN", d="hold_source", g="ndiode", s="gnd", b="gnd", w=1.2, l=4,
          note="0.3 of a unit, releases 4 us after the loop starts at ss, tracks the boost")
cell.pmos("M_HIP", d="holdb", g="hold", s="vin", b="vin", w=1, l=0.5, note="inverter")
cell.nmos("M_HIN", d="holdb", g="hold", s="gnd", b="gnd", w=1, l=0.5, note="inverter")
cell.nmos("M_HC", d="vbc", g="hold", s="gnd", b="gnd", w=1, l=0.5, note="sinks the 1.25 ua of m_p7, m_cn off keeps the pass gate at vin")

# boost between loop start and release
cell.pmos("M_OP1", d="nor_mid", g="start", s="vin", b="vin", w=2, l=0.5, note="nor")
cell.pmos("M_OP2", d="boost", g="holdb", s="nor_mid", b="vin", w=2, l=0.5, note="nor")
cell.nmos("M_ON1", d="boost", g="start", s="gnd", b="gnd", w=1, l=0.5, note="nor")
cell.nmos("M_ON2", d="boost", g="holdb", s="gnd", b="gnd", w=1, l=0.5, note="nor")

# The switches sit on the drains, so their drop leaves the boost currents at the unit density
# and their opening leaves the channel charge on the lines.
cell.pmos("M_BNF", d="nfeed", g="pdiode", s="vin", b="vin", w=4, l=4, mult=BOOST_UNITS,
          note="copies of m_p4, twelve keep vbn within a few mv of the loop at ss")
cell.nmos("M_BNE", d="nfeed", g="boost", s="vbn", b="gnd", w=20, l=0.18, nf=4, note="switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff")
cell.nmos("M_BN", d="nsink", g="vbn", s="gnd", b="gnd", w=4, l=4, mult=BOOST_UNITS, note="copies of m_n4")
cell.nmos("M_BNS", d="vbn", g="boost", s="nsink", b="gnd", w=20, l=0.18, nf=4, note="switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff")

cell.nmos("M_BPF", d="pfeed", g="ndiode", s="gnd", b="gnd", w=4, l=4, mult=BOOST_UNITS, note="copies of m_n1")
cell.nmos("M_BPE", d="vbp", g="boost", s="pfeed", b="gnd", w=20, l=0.18, nf=4, note="switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff")
cell.pmos("M_BP", d="psource", g="vbp", s="vin", b="vin", w=4, l=4, mult=4 * BOOST_UNITS,
          note="copies of m_p5, 48 keep vbp within a few mv of the loop at ss")
cell.nmos("M_BPS", d="psource", g="boost", s="vbp", b="gnd", w=20, l=0.18, nf=4, note="switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff")

cell.write(".")
