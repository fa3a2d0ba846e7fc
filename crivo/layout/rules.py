# GRID
GRID = 0.005

# NWELL AND THICK OXIDE
NWELL_1 = 0.84  # width
NWELL_8 = 2.0  # spacing of an hv well to any other well
HVI_1 = 0.6  # width

# DIFFUSION AND TAP
DIFFTAP_1 = 0.15  # width of diff or tap
DIFFTAP_2 = 0.42  # transistor width
DIFFTAP_3 = 0.27  # spacing, and hv diff to hv tap
DIFFTAP_11 = 0.13  # p+ tap to nwell
DIFFTAP_14 = 0.29  # hv diff width
DIFFTAP_15A = 0.30  # hv diff spacing
DIFFTAP_15B = 0.37  # hv n+ diff to hv p+ tap
DIFFTAP_17 = 0.33  # nwell enclosure of hv p+ diff (0.18 at 1.8 V, difftap.8)
DIFFTAP_19 = 0.33  # nwell enclosure of hv n+ tap (0.18 at 1.8 V, difftap.10)
DIFFTAP_20 = 0.76  # hv diff or tap in nwell to p+ tap
DIFFTAP_22 = 0.18  # thick-oxide marker enclosure of diff or tap

# POLY
POLY_1A = 0.15  # width
POLY_2 = 0.21  # spacing
POLY_5 = 0.055  # field poly to tap
POLY_7 = 0.25  # diff extension past the gate
POLY_8 = 0.13  # gate extension past the diff
POLY_13 = 0.5  # hv gate length

# IMPLANTS
NSD_1 = 0.38  # nsdm width
NSD_5A = 0.125  # nsdm enclosure of n+ diff
NSD_5B = 0.125  # nsdm enclosure of n+ tap
NSD_10B = 0.07011  # n+ tap area
PSD_1 = 0.38  # psdm width
PSD_5A = 0.125  # psdm enclosure of p+ diff
PSD_5B = 0.125  # psdm enclosure of p+ tap
PSD_10B = 0.07011  # p+ tap area
NPC_1 = 0.27  # width

# Magic rebuilds the hv n-tip implant from n+ hv diff grown by 0.185, cut back
# 0.185 around hv p+ taps, and checks that
HVNTM_1 = 0.7  # width
HVNTM_3 = 0.185  # enclosure of hv n+ diff, and clearance of hv p+ tap

# LICON
LICON_1 = 0.17  # size
LICON_2 = 0.17  # spacing
LICON_4 = 0.09  # diff or tap contact to npc
LICON_5A = 0.04  # diff enclosure
LICON_5C = 0.06  # diff enclosure in one direction
LICON_7 = 0.12  # tap enclosure in one direction
LICON_8 = 0.05  # poly enclosure
LICON_8A = 0.08  # poly enclosure in one direction
LICON_9 = 0.11  # poly contact to psdm
LICON_11 = 0.055  # diff contact to gate
LICON_14 = 0.19  # poly contact to diff
LICON_15 = 0.1  # npc enclosure of poly contact

# LOCAL INTERCONNECT
LI_1 = 0.17  # width
LI_3 = 0.17  # spacing
LI_5 = 0.08  # enclosure of licon in one direction
LI_6 = 0.0561  # area

# MCON
CT_1 = 0.17  # size
CT_2 = 0.19  # spacing

# MET1
M1_1 = 0.14  # width
M1_2 = 0.14  # spacing
M1_4 = 0.03  # enclosure of mcon
M1_5 = 0.06  # enclosure of mcon in one direction
M1_6 = 0.083  # area

# VIA
VIA_1A = 0.15  # size
VIA_2 = 0.17  # spacing
VIA_4A = 0.055  # met1 enclosure
VIA_5A = 0.085  # met1 enclosure in one direction

# MET2
M2_1 = 0.14  # width
M2_2 = 0.14  # spacing
M2_4 = 0.055  # enclosure of via
M2_5 = 0.085  # enclosure of via in one direction
M2_6 = 0.0676  # area

# VIA2
VIA2_1A = 0.2  # size
VIA2_4 = 0.04  # met2 enclosure
VIA2_5 = 0.085  # met2 enclosure in one direction

# MET3
M3_1 = 0.3  # width
M3_4 = 0.065  # enclosure of via2
M3_6 = 0.24  # area
