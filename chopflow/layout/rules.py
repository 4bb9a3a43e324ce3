"""SKY130A layer table and the design-rule numbers used by chopflow.layout.

Sources (read, not guessed):
  * $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc   (KLayout deck)
  * $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech           (Magic drc/cifinput)
Where the two differ the stricter value is taken.  All numbers are integers in
database units: DB unit = 1 nm, manufacturing grid = 5 nm (x.1b OFFGRID).

Routing conventions (used by primitives and expected from the router):
  * met1 runs VERTICAL between devices, met2 HORIZONTAL, met3 vertical,
    met4 horizontal (only the MIM top plate lives on met4 for now).
  * Inside a MOS cell the S/D/G straps are horizontal met1 bars (a local
    exception): sources at the bottom, drains above the diffusion, the gate
    strap on top.  Connect to them with a via1 (met2 horizontal) or a vertical
    met1 stub.
  * Device terminals are always handed out as met1 boxes (MIM: met3 / met4).
  * Wire widths: use WIRE_W[layer] unless the current asks for more; widths
    are multiples of 10 nm so the centre line stays on the 5 nm grid.
"""
from __future__ import annotations

DBU_UM = 0.001      # 1 DB unit = 1 nm
GRID = 5            # x.1b: manufacturing grid 0.005 um


def snap(v: float) -> int:
    """um (float) -> nm (int) on the 5 nm grid (round to nearest)."""
    return int(round(v / DBU_UM / GRID)) * GRID


def snap_up(v_nm: float) -> int:
    """nm -> nm, rounded UP to the 5 nm grid."""
    return -((-int(round(v_nm))) // GRID) * GRID


def um(v_nm: int) -> float:
    return v_nm * DBU_UM


# --------------------------------------------------------------------------
# GDS layer table: name -> (layer, datatype)   (sky130A.tech calma lines)
# --------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20), "met5.pin": (72, 16), "met5.label": (72, 5),
    "capm": (89, 44),
    "poly.res": (66, 13),   # poly resistor body marker (Magic POLYRES)
    "urpm": (79, 20),       # 2 kOhm/sq implant of res_xhigh_po (Magic URPM)
}

PIN_DT = 16     # pin purpose (Magic: MET1PIN etc. -> "port")
LABEL_DT = 5    # label/text purpose (Magic: MET1TXT etc.)

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
# cut layer between METALS[i] and METALS[i+1]
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via",
               ("met2", "met3"): "via2", ("met3", "met4"): "via3",
               ("met4", "met5"): "via4"}

# --------------------------------------------------------------------------
# FEOL
# --------------------------------------------------------------------------
DIFF_MIN_W = 150          # difftap.1: diff/tap width 0.15
DIFF_SP = 270             # difftap.3: diff/tap spacing 0.27
FET_MIN_W = 420           # diff/tap.2 (Magic): transistor width 0.42 (else special_nfet)
POLY_W = 150              # poly.1a: poly width 0.15
POLY_SP = 210             # poly.2: poly spacing 0.21
POLY_DIFF_SP = 75         # poly.4: field poly to diff 0.075 (Magic; sky130A_mr.drc has no poly.4)
POLY_TAP_SP = 55          # poly.5: field poly to tap 0.055
POLY_DIFF_EXT = 250       # poly.7: diff extension beyond gate 0.25
POLY_ENDCAP = 130         # poly.8: poly extension beyond diff (endcap) 0.13
NWELL_W = 840             # nwell.1: nwell width 0.84
NWELL_SP = 1270           # nwell.2a: nwell spacing 1.27
NWELL_ENC_PDIFF = 180     # diff/tap.8: nwell enclosure of p+ diff 0.18
NWELL_ENC_NTAP = 180      # diff/tap.10: nwell enclosure of n+ tap 0.18
NDIFF_NWELL_SP = 340      # diff/tap.9: n+ diff to nwell 0.34
PTAP_NWELL_SP = 130       # diff/tap.11: p+ tap to nwell 0.13
SDM_ENC_DIFF = 125        # nsd.5a / psd.5a: implant enclosure of diff/tap 0.125
SDM_W = 380               # nsdm.2 / psdm.2: implant width 0.38
SDM_SP = 380              # nsdm.1 / psdm.1: implant spacing 0.38
NPC_W = 270               # npc.1: npc width 0.27
NPC_SP = 270              # npc.2: npc spacing 0.27
NPC_ENC_PC = 100          # licon.9 (Magic cifoutput NPC = pc grown 0.10): npc enclosure of poly licon 0.1
NPC_DIFFLICON_SP = 90     # licon.4: licon on diff to npc 0.09

# licon1
LICON = 170               # licon.1: licon size 0.17 x 0.17
LICON_SP = 170            # licon.2: licon spacing 0.17
LICON_GATE_SP = 55        # licon.11: diff licon to gate 0.055
DIFF_ENC_LICON = 40       # licon.5a: diff enclosure of licon 0.04
DIFF_ENC_LICON_1D = 60    # licon.5c: diff enclosure of licon, one direction 0.06
TAP_ENC_LICON_1D = 120    # licon.7: tap enclosure of licon, one direction 0.12
POLY_ENC_PC = 50          # licon.8: poly enclosure of poly licon 0.05
POLY_ENC_PC_1D = 80       # licon.8a: poly enclosure of poly licon, one direction 0.08
PC_DIFF_SP = 190          # licon.14: poly licon to diff 0.19
PC_PDIFF_SP = 235         # licon.9 + psdm.5a (Magic): poly licon to p+ diff 0.235

# li1
LI_W = 170                # li.1: li width 0.17
LI_SP = 170               # li.3: li spacing 0.17
LI_ENC_LICON_1D = 80      # li.5: li enclosure of licon on two adjacent edges 0.08
LI_MIN_AREA = 56100       # li.6: li area 0.0561 um^2 (nm^2)

# mcon
MCON = 170                # ct.1: mcon size 0.17
MCON_SP = 190             # ct.2: mcon spacing 0.19
M1_ENC_MCON = 30          # m1.4: met1 enclosure of mcon 0.03
M1_ENC_MCON_1D = 60       # m1.5: met1 enclosure of mcon on two adjacent edges 0.06

# met1 / via
M1_W = 140                # m1.1: met1 width 0.14
M1_SP = 140               # m1.2: met1 spacing 0.14
M1_MIN_AREA = 83000       # m1.6: met1 area 0.083 um^2
VIA = 150                 # via.1a: via size 0.15
VIA_SP = 170              # via.2: via spacing 0.17
M1_ENC_VIA = 55           # via.4a: met1 enclosure of via 0.055
M1_ENC_VIA_1D = 85        # via.5a: met1 enclosure of via, 2 adjacent edges 0.085
M2_ENC_VIA = 55           # m2.4: met2 enclosure of via 0.055
M2_ENC_VIA_1D = 85        # m2.5: met2 enclosure of via, 2 adjacent edges 0.085

# met2 / via2
M2_W = 140                # m2.1: met2 width 0.14
M2_SP = 140               # m2.2: met2 spacing 0.14
M2_MIN_AREA = 67600       # m2.6: met2 area 0.0676 um^2
VIA2 = 200                # via2.1a: via2 size 0.2
VIA2_SP = 200             # via2.2: via2 spacing 0.2
M2_ENC_VIA2 = 40          # via2.4: met2 enclosure of via2 0.04
M2_ENC_VIA2_1D = 85       # via2.4a (Magic 0.045+0.04): met2 enclosure of via2, one direction 0.085
M3_ENC_VIA2 = 65          # m3.4: met3 enclosure of via2 0.065
M3_ENC_VIA2_1D = 85       # via2.5: met3 enclosure of via2, 2 adjacent edges 0.085

# met3 / via3
M3_W = 300                # m3.1: met3 width 0.3
M3_SP = 300               # m3.2: met3 spacing 0.3
M3_MIN_AREA = 240000      # m3.6: met3 area 0.24 um^2
VIA3 = 200                # via3.1: via3 size 0.2
VIA3_SP = 200             # via3.2: via3 spacing 0.2
M3_ENC_VIA3 = 60          # via3.4: met3 enclosure of via3 0.06
M3_ENC_VIA3_1D = 90       # via3.5: met3 enclosure of via3, 2 adjacent edges 0.09
M4_ENC_VIA3 = 65          # m4.3: met4 enclosure of via3 0.065

# met4
M4_W = 300                # m4.1: met4 width 0.3
M4_SP = 300               # m4.2: met4 spacing 0.3
M4_MIN_AREA = 240000      # m4.4a: met4 area 0.24 um^2

# MIM (cap_mim_m3_1)
CAPM_W = 1000             # capm.1: capm width 1.0
CAPM_SP = 840             # capm.2a: capm spacing 0.84
CAPM_BOT_SP = 1200        # capm.2b: bottom-plate met3 to other met3 1.2
M3_ENC_CAPM = 140         # capm.3: met3 enclosure of capm 0.14
CAPM_ENC_VIA3 = 140       # capm.4: capm enclosure of via3 0.14
CAPM_VIA3_SP = 140        # capm.5: capm to (outside) via3 0.14
CAPM_VIA2_SP = 140        # capm.8 (Magic 0.10 + via2.4): capm to via2 0.14
CAPM_M3_SP = 1340         # capm.11 (Magic, stricter than KLayout 0.5): capm to unrelated met3 1.34

# res_xhigh_po (p+ poly, 2 kOhm/sq): poly under urpm + poly.res + npc + psdm.
# KLayout deck (sky130A_mr.drc) checks only urpm.1a / urpm.2 and the generic poly,
# licon, li, npc rules; the device rules below are Magic's (sky130A.tech drc and
# cifoutput sections), read there with their rule names.
XRES_MIN_W = 350          # Magic "uhrpoly resistor width < 350 (P+ poly.1a)"
XRES_STD_W = (350, 690, 1410, 2850, 5730)  # Magic device lines: _0p35 ... _5p73; else generic
URPM_W = 1270             # urpm.1a (KLayout) / Magic cifoutput URPM grow-min 1.27
URPM_SP = 840             # urpm.2: urpm spacing 0.84
URPM_ENC_POLY = 200       # rpm.3 (Magic cifoutput URPM = resistor + 0.2)
XRES_HEAD_EXT = 2160      # Magic "poly contact extends poly resistor by < 2160 (licon.1c + li.5)".
                          #   Magic's contact region is the head (poly outside poly.res) + 0.08,
                          #   so Magic passes a 2.08 head and flags 2.00 (measured); 2.16 keeps
                          #   the 2.0 licon slot 0.08 inside poly.res's edge and the poly end.
XRES_LICON_W = 190        # licon.1b: licon on a poly resistor 0.19 wide
XRES_LICON_L = 2000       # licon.1c: ... and 2.0 long
XRES_LICON_SP = 520       # licon.2b 0.35; Magic cifoutput slots use 0.52 ("no. of contacts rule")
XRES_POLY_ENC_LICON = 80  # licon.8a / Magic cifoutput slot border 0.08
XRES_LI_MIN_W = 350       # Magic "poly resistor contact width < 350 (licon.1b + 2 * li.5)"
XRES_NPC_ENC = 95         # Magic cifoutput NPC: "xpc surrounds precision_resistor by 0.095um"
XRES_PSDM_ENC = 110       # Magic cifoutput PSDM over xhrpoly/uhrpoly/xpc: grow 0.11
XRES_DIFF_SP = 480        # poly.9: poly resistor to diffusion / tap 0.48
XRES_POLY_SP = 480        # poly.9: poly resistor to unrelated poly 0.48
XRES_NDIFF_SP = 525       # Magic: precision resistor to N+ diffusion 0.525 (rpm.3 + rpm.6 + nsd.5a)
# Magic reads the head (urpm.poly outside poly.res) grown 0.08 into poly.res as its
# contact type xpc and extracts l = (poly.res length - 2 x 0.08) + 0.16: the drawn
# poly.res length; w = the poly width (generic res_xhigh_po unless one of XRES_STD_W).

# --------------------------------------------------------------------------
# Values chosen by chopflow (each >= the rule named; "tight, not aggressive")
# --------------------------------------------------------------------------
SD_LICON_GATE = 60        # >= licon.11 0.055: S/D licon to gate
SD_W = LICON + 2 * SD_LICON_GATE   # 0.29: contacted S/D strip between two gates
SD_END_W = SD_LICON_GATE + LICON + DIFF_ENC_LICON_1D  # 0.29 >= poly.7 0.25
SD_ENC_Y = 60             # >= licon.5c: diff enclosure of S/D licon along W
GATE_ENDCAP = 150         # >= poly.8 0.13
STRAP_W = 320             # S/D/G met1 bar width (room for a via1: 0.15 + 2*0.085)
RING_GAP = 340            # guard-ring tap to enclosed core bbox (>= difftap.3, li.3, 2*SDM_ENC_DIFF)
IMP_EXT = RING_GAP // 2   # device implant = core bbox + 0.17 (>= 0.125); meets ring implant halfway
TAP_W = 290               # tap ring width (licon 0.17 + 2*0.06)
RING_CORNER_KEEP = 200    # no cuts within this distance of the inner ring corner
NWELL_EXT = NWELL_ENC_PDIFF  # stand-alone pfet nwell margin around its core

# default wire widths per layer
WIRE_W = {"li1": 170, "met1": 200, "met2": 200, "met3": 300, "met4": 300}
MIN_W = {"li1": LI_W, "met1": M1_W, "met2": M2_W, "met3": M3_W, "met4": M4_W,
         "met5": 1600}
MIN_SP = {"li1": LI_SP, "met1": M1_SP, "met2": M2_SP, "met3": M3_SP, "met4": M4_SP,
          "met5": 1600}

# via_stack landing pads (squares, nm); each >= its min area and enclosures
PAD = {
    "li1": 330,   # mcon 0.17 + 2*0.08; area 0.109 >= li.6
    "met1": 320,  # mcon + 2*0.075 (>= m1.5), via + 2*0.085 (via.5a); area 0.1024 >= m1.6
    "met2": 370,  # via + 2*0.11, via2 + 2*0.085 (via2.4a); area 0.137 >= m2.6
    "met3": 500,  # via2 + 2*0.15, via3 + 2*0.15; area 0.25 >= m3.6
    "met4": 500,  # via3 + 2*0.15; area 0.25 >= m4.4a
}
CUT = {"mcon": MCON, "via": VIA, "via2": VIA2, "via3": VIA3, "via4": 800}
