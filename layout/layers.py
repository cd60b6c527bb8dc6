"""SG13G2 drawing layers, as (GDS layer, datatype)"""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

# text for port labels
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
