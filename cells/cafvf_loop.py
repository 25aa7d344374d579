from sch import Cell

cell = Cell("cafvf_loop", [("vin", "iopin"), ("vsense", "iopin"), ("vout", "iopin"), ("vg", "ipin"),
                           ("gate", "iopin"), ("a", "iopin"), ("vbn", "ipin"), ("vbp", "ipin"),
                           ("vbc", "ipin"), ("gnd", "iopin")])
for unit in range(1, 5):
    cell.pmos(f"M_EA{unit}", d="a", g="vg", s="vsense", b="vsense", w=20, l=1,
              note="one of four replica units, 2.5 uA each, long for low DIBL")
cell.nmos("M_CN", d="gate", g="vbc", s="a", b="gnd", w=40, l=0.5, nf=8,
          note="20 uA near weak inversion, so node a is fast")
cell.nmos("M_B1", d="a", g="vbn", s="gnd", b="gnd", w=48, l=4, nf=12,
          note="12 mirror units, 30 uA, long for low gm and noise")
cell.pmos("M_B2", d="gate", g="vbp", s="vin", b="vin", w=128, l=4, nf=32,
          note="32 mirror units of 0.6 uA, so it keeps saturation at the 0.2 V that the pass device leaves it at ff and 0 mA")
cell.nmos("M_B3", d="vout", g="vbn", s="gnd", b="gnd", w=32, l=4, nf=8,
          note="8 mirror units, 20 uA bleed lifts gm_pass at zero load")

# pass gate hold until vbc is released
cell.mim("C_HOLD", top="vin", bottom="hold", w=15, l=15, note="0.45 pF, hold follows vin from 0 V")
cell.pmos("M_HK", d="hold", g="gnd", s="vin", b="vin", w=0.5, l=20, note="weak, tens of nA, keeps hold up on a slow ramp")
cell.nmos("M_HR", d="hold", g="vbc", s="gnd", b="gnd", w=1, l=0.5, note="release")
cell.pmos("M_HIP", d="holdb", g="hold", s="vin", b="vin", w=1, l=0.5, note="inverter")
cell.nmos("M_HIN", d="holdb", g="hold", s="gnd", b="gnd", w=1, l=0.5, note="inverter")
cell.pmos("M_GH", d="gate", g="holdb", s="vin", b="vin", w=4, l=1, model="pfet_01v8_lvt",
          note="low threshold, holds the gate at vin from 0.4 V of supply, 1 um long since 0.35 um leaked 4 mV of vout at ff")
cell.write(".")
