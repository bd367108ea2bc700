# Edits of a built sign-off cell for the layout rules' tests, each with the
# line that the rules must print, or none where the cell must still pass.
# Boxes are [x0, y0, x1, y1] in nm on [layer, datatype]; the top cell is
# flattened first.

[[edit]]
name = "tap_on_signal"
cell = "pair_m"
about = "a P+ tap inside the ring, tied by li to the source column of net s"
add = [
    {layer = [65, 44], box = [-500, -4800, -60, -4390]},
    {layer = [94, 20], box = [-625, -4925, 65, -4265]},
    {layer = [66, 44], box = [-365, -4680, -195, -4510]},
    {layer = [67, 20], box = [-365, -4760, -195, -3520]},
]
says = "nets b and s are shorted"

[[edit]]
name = "label_on_an_island"
cell = "pair_m"
about = "the upper left dummy's tie cut 140 nm short of the ring, and a label b on the dummy's side"
remove = [{layer = [68, 20], box = [-5740, 2000, -5600, 4000]}]
texts = [{layer = [68, 16], text = "b", at = [-4955, 3000]}]
says = "label b stands on pieces of metal that are not joined"

[[edit]]
name = "segment_shorted"
cell = "res_m"
about = "metal1 from head to head over one of R1's segments"
add = [{layer = [68, 20], box = [-700, -2600, -470, 2600]}]
says = "1 of the 4 devices of member r1a in group string have their heads on one net"

[[edit]]
name = "ring_with_a_bar"
cell = "pair_m"
about = "a P+ tap bar across the ring between the two rows, joined to the ring"
add = [
    {layer = [65, 44], box = [-6175, -205, 6175, 205]},
    {layer = [94, 20], box = [-6300, -330, 6300, 330]},
]

[[edit]]
name = "turned"
cell = "pair_m"
about = "the whole cell turned by 90 degrees, so its rows run along y"
turn = true

[[edit]]
name = "ring_corner_kiss"
cell = "pair_m"
about = "tap and licon cut out of the ring's upper left corner, so its left and top sides meet at one vertex, li and metal1 whole"
remove = [
    {layer = [65, 44], box = [-6175, 5520, -5765, 5930]},
    {layer = [66, 44], box = [-6175, 5520, -5765, 5930]},
]
says = "guard ring around group pair is not closed"

[[edit]]
name = "dummy_on_member_drain"
cell = "spair_m"
about = "the lower left dummy's right diffusion column without its mcons to the b tie, joined by li below the gates to db's drain column"
remove = [{layer = [67, 44], box = [-4645, -4810, -4475, -3770]}]
add = [
    {layer = [67, 20], box = [-4645, -5400, -4475, -4810]},
    {layer = [67, 20], box = [-4645, -5400, -3125, -5230]},
    {layer = [67, 20], box = [-3295, -5400, -3125, -4810]},
]
says = "dummy at the left end of the row at y = -4.29 um of group pair is tied to net db of member db by its diffusion"
