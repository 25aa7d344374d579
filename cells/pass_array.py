from sch import Cell

cell = Cell("pass_array", [("vin", "iopin"), ("gate", "iopin"), ("a", "iopin"), ("vout", "iopin"),
                           ("vsense", "iopin")])
cell.pmos("M_P", d="vout", g="gate", s="vin", b="vin", w=20, l=0.15, nf=4, mult=100,
          note="100 units of 4 x 5 um, 5 mA at V_SG 1.0 V with 0.27 V drop at ss and -20 C")
cell.res_high_po("R_M", p="gate", m="cm_top", b="vin", w=1.41, l=2.0,
                 note="0.73 kohm at tt in series with C_M, a zero that lifts the margin at 0 mA and 50 pF; over the vin well")
cell.mim("C_M", top="cm_top", bottom="vsense", w=30, l=30, mf=5,
         note="9 pF Miller capacitance, returned to the sense line")
cell.mim("C_C", top="a", bottom="vsense", w=30, l=30, mf=6,
         note="11 pF indirect compensation into node a, returned to the sense line")
cell.write(".")
