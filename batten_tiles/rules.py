"""Rule values the generators use, in um, each under its name in the kit's decks."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str

    def __str__(self):
        return f"{self.name}, {self.text} {self.value:g} um"


GRID = Rule("x.1b", 0.005, "manufacturing grid")

# thick-oxide devices
GATE_LENGTH = Rule("poly.13", 0.50, "minimum thick-oxide gate length")
POLY_ENDCAP = Rule("poly.8", 0.13, "poly overhang of a gate")
POLY_SPACE = Rule("poly.2", 0.21, "poly spacing")
HVI_ENCLOSURE = Rule("diff/tap.22", 0.18, "hvi enclosure of diffusion and tap")
HVNTM_ENCLOSURE = Rule("hvntm.3", 0.185, "hvntm enclosure of n+ diffusion")

# contacts
LICON = Rule("licon.1", 0.17, "licon size")
LICON_SPACE = Rule("licon.2", 0.17, "licon spacing")
LICON_DIFF_ENCLOSURE = Rule("licon.5c", 0.06, "diffusion overlap of a diffusion contact")
LICON_GATE_SPACE = Rule("licon.11", 0.055, "diffusion contact to gate")
LICON_POLY_ENCLOSURE = Rule("licon.8a", 0.08, "poly overlap of a poly contact")
POLY_CONTACT_DIFF_SPACE = Rule("licon.9", 0.235, "poly contact spacing to p-diffusion")
NPC_ENCLOSURE = Rule("licon.15", 0.10, "npc enclosure of a poly contact")
LI_ENCLOSURE = Rule("li.5", 0.08, "li overlap of a contact in one direction")
LI_SPACE = Rule("li.3", 0.17, "li spacing")
MCON = Rule("ct.1", 0.17, "mcon size")
MCON_SPACE = Rule("ct.2", 0.19, "mcon spacing")
MET1_MCON_END = Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges")
MET1_SPACE = Rule("m1.2", 0.14, "met1 spacing")
MET1_AREA = Rule("m1.6", 0.083, "minimum met1 area")
VIA = Rule("via.1a", 0.15, "via size")
VIA_SPACE = Rule("via.2", 0.17, "via spacing")
MET1_VIA_ENCLOSURE = Rule("via.4a", 0.055, "met1 enclosure of via")
MET1_VIA_END = Rule("via.5a", 0.085, "met1 enclosure of via on two adjacent edges")
MET2_SPACE = Rule("m2.2", 0.14, "met2 spacing")
VIA2 = Rule("via2.1a", 0.20, "via2 size")
VIA3 = Rule("via3.1", 0.20, "via3 size")
MET3_VIA3_END = Rule("via3.5", 0.09, "met3 enclosure of via3 on two adjacent edges")
MET3_SPACE = Rule("m3.2", 0.30, "met3 spacing")
MET2_VIA_ENCLOSURE = Rule("m2.4", 0.055, "met2 enclosure of via")
MET2_VIA_END = Rule("m2.5", 0.085, "met2 enclosure of via on two adjacent edges")

# taps and wells
TAP_CONTACT_ENCLOSURE = Rule("licon.5c", 0.06, "tap overlap of a tap contact across a strip")
TAP_CONTACT_END = Rule("licon.7", 0.12, "tap overlap of a tap contact in one direction")
DIFF_TAP_SPACE = Rule("diff/tap.15b", 0.37, "thick-oxide diffusion spacing to a tap of the other type")
IMPLANT_ENCLOSURE = Rule("nsd.5a", 0.125, "implant enclosure of diffusion and tap")
NWELL_PDIFF_ENCLOSURE = Rule("diff/tap.17", 0.33, "n-well overlap of thick-oxide p-diffusion")
NWELL_NTAP_ENCLOSURE = Rule("diff/tap.19", 0.33, "n-well overlap of a thick-oxide n-tap")
NWELL_SPACE = Rule("nwell.8", 2.0, "spacing of thick-oxide n-well to n-well")
# LU.2 and LU.3 hold diffusion within 15 um of a tap of the other type. Magic checks them by growing
# the tap's contacts by 14.915 um in steps and flags any diffusion left outside
TAP_REACH = {"nfet": Rule("LU.2", 14.915, "reach of p-tap contacts over n-diffusion in Magic"),
             "pfet": Rule("LU.3", 14.915, "reach of n-tap contacts over p-diffusion in Magic")}

# minimum widths, which also set the narrowest joint that closes a guard ring's loop; diff/tap.14
# holds thick-oxide diffusion to 0.29 um but not tap, which keeps diff/tap.1 inside hvi as well
TAP_WIDTH = Rule("diff/tap.1", 0.15, "minimum tap width")
MET1_WIDTH = Rule("m1.1", 0.14, "minimum met1 width")
NWELL_WIDTH = Rule("nwell.1", 0.84, "minimum n-well width")

# device models of the kit, binned in w and l
MODEL_W = Rule("model bin", 0.42, "narrowest g5v0d10v5 device the models hold")
MODEL_W_MAX = Rule("model bin", 100.0, "widest g5v0d10v5 finger the models hold")
MODEL_L_MAX = Rule("model bin", 20.0, "longest g5v0d10v5 device the models hold")

# res_xhigh_po, whose models come in five widths; the drawn length is that of the poly.res marker
RESISTOR_WIDTH = Rule("P+ poly.1a", 0.35, "narrowest P+ poly resistor")
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# Magic reads the body as the marker less 0.08 um at each end, and holds that to poly.1a as well
RESISTOR_LENGTH = Rule("P+ poly.1a", 0.51, "shortest poly resistor marker")
RESISTOR_CONTACT = Rule("licon.1b", 0.19, "width of a poly resistor contact")
RESISTOR_CONTACT_LENGTH = Rule("licon.1c", 2.0, "length of a poly resistor contact")
RESISTOR_CONTACT_SPACE = Rule("licon.2c", 0.51, "spacing of poly resistor contacts along their long edges")
RESISTOR_SPACE = Rule("poly.9", 0.48, "poly resistor spacing to poly and to diffusion or tap")
RESISTOR_PSDM = Rule("rpm.4", 0.11, "psdm enclosure of a poly resistor")
RESISTOR_NPC = Rule("rpm.5", 0.095, "npc enclosure of a poly resistor")
RESISTOR_URPM = Rule("rpm.3", 0.20, "urpm enclosure of a poly resistor")
