from sch import Cell

cell = Cell("pass_array", [("vin", "iopin"), ("gate", "iopin"), ("a", "iopin"), ("vout", "iopin"),
                           ("vsense", "iopin")])
cell.pmos("M_P", d="vout", g="gate", s="vin", b="vin", w=20, l=0.15, nf=4, mult=100,
          note="100 units of 4 x 5 um, 5 mA at V_SG 1.0 V with 0.27 V drop at ss and -20 C")
cell.mim("C_M", top="gate", bottom="vsense", w=30, l=30, mf=5,
         note="9 pF Miller capacitance, returned to the sense line")
cell.mim("C_C", top="a", bottom="vsense", w=30, l=30, mf=6,
         note="11 pF indirect compensation into node a, returned to the sense line")
cell.write(".")
