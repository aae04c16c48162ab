#-----------------------------------------------------------------------------------------------
# out_filter.py   MIM shunt on vref, GDS writer
#-----------------------------------------------------------------------------------------------
# One cap_mim_m3_1 of 25 x 25 um (layout/units.py mim): bottom plate metal3 on vss, with a
# 1 um ledge on the left where the assembly drops its via2 row; top plate metal4 on vref over
# the whole capm, via3 on a 0.8 um grid. No device below: the assembly may route metal1 and
# metal2 under it.
import units as u


def build(name="out_filter"):
    cl = u.Cell(name)
    xb, (x0, y0, x1, y1) = u.mim(cl, 1140, 140, 25, 25)
    cl.label(u.MET3, "vss", xb, (y0 + y1) // 2)
    cl.label(u.MET4, "vref", (x0 + x1) // 2, (y0 + y1) // 2)
    return cl


if __name__ == "__main__":
    u.main(build, "out_filter")
