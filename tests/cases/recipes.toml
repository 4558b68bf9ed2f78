# Recipes of the generated RC trees. `cerise cases` turns each, with its seed, into
# <name>.spef and <name>.v here. Lengths are in um and drawn uniformly in [low, high].
# driver: [cell, switching input]; sinks: [cell, input] pairs, used in turn.
# Classes: short (under 50 um, one sink), long (1-2 mm of Metal1 or Metal2, one sink),
# tree (fanout 2-8; a trunk on layers[0], branches on the other layers, vias between),
# repeated (a repeater between net n0 and net n1, sg13g2_buf_8 unless `repeater` names another,
# tied as its repeater arc needs; n1 has `fanout` sinks).

[[case]]
name = "short_a"
class = "short"
seed = 101
driver = ["sg13g2_nand2b_2", "B"]
layers = ["Metal2"]
length_um = [10, 45]
sinks = [["sg13g2_xnor2_1", "A"]]

[[case]]
name = "short_b"
class = "short"
seed = 102
driver = ["sg13g2_buf_8", "A"]
layers = ["Metal1"]
length_um = [5, 30]
sinks = [["sg13g2_a221oi_1", "B1"]]

[[case]]
name = "short_c"
class = "short"
seed = 103
driver = ["sg13g2_mux2_2", "S"]
layers = ["Metal3"]
length_um = [20, 48]
sinks = [["sg13g2_ebufn_2", "A"]]

[[case]]
name = "long_a"
class = "long"
seed = 201
driver = ["sg13g2_buf_8", "A"]
layers = ["Metal1"]
length_um = [1800, 2000]
sinks = [["sg13g2_nand2b_2", "B"]]

[[case]]
name = "long_b"
class = "long"
seed = 202
driver = ["sg13g2_nand2b_2", "A_N"]
layers = ["Metal2"]
length_um = [1000, 1500]
sinks = [["sg13g2_mux2_2", "A0"]]

[[case]]
name = "long_c"
class = "long"
seed = 203
driver = ["sg13g2_xnor2_1", "B"]
layers = ["Metal1"]
length_um = [1000, 1400]
sinks = [["sg13g2_buf_8", "A"]]

[[case]]
name = "tree_a"
class = "tree"
seed = 301
driver = ["sg13g2_buf_8", "A"]
layers = ["Metal3", "Metal2", "Metal1"]
fanout = [5, 8]
length_um = [150, 400]
branch_um = [5, 60]
sinks = [["sg13g2_nand2b_2", "B"], ["sg13g2_a221oi_1", "A1"], ["sg13g2_mux2_2", "S"], ["sg13g2_xnor2_1", "B"],
         ["sg13g2_ebufn_2", "TE_B"], ["sg13g2_buf_8", "A"], ["sg13g2_nand2b_2", "A_N"], ["sg13g2_a221oi_1", "C1"]]

[[case]]
name = "tree_b"
class = "tree"
seed = 302
driver = ["sg13g2_nand2b_2", "B"]
layers = ["Metal2", "Metal1"]
fanout = [2, 4]
length_um = [40, 150]
branch_um = [5, 30]
sinks = [["sg13g2_xnor2_1", "A"], ["sg13g2_mux2_2", "A1"], ["sg13g2_a221oi_1", "B2"], ["sg13g2_ebufn_2", "A"]]

[[case]]
name = "tree_c"
class = "tree"
seed = 303
driver = ["sg13g2_a221oi_1", "C1"]
layers = ["Metal4", "Metal2", "Metal3"]
fanout = [2, 8]
length_um = [50, 300]
branch_um = [5, 40]
sinks = [["sg13g2_buf_8", "A"], ["sg13g2_nand2b_2", "B"], ["sg13g2_mux2_2", "A0"]]

# A three-state output tied off (TE_B = 1) hangs on the net as a load: the caps proof's driver-off class.
[[case]]
name = "tree_d"
class = "tree"
seed = 304
driver = ["sg13g2_nand2b_2", "B"]
layers = ["Metal3", "Metal2"]
fanout = [3, 3]
length_um = [60, 200]
branch_um = [5, 40]
sinks = [["sg13g2_ebufn_2", "Z"], ["sg13g2_mux2_2", "S"], ["sg13g2_ebufn_2", "TE_B"]]

[[case]]
name = "repeated_a"
class = "repeated"
seed = 401
driver = ["sg13g2_nand2b_2", "B"]
layers = ["Metal2", "Metal3"]
fanout = [1, 3]
length_um = [300, 800]
length_um2 = [200, 600]
branch_um = [2, 10]
sinks = [["sg13g2_xnor2_1", "A"], ["sg13g2_nand2b_2", "B"], ["sg13g2_a221oi_1", "A2"]]

[[case]]
name = "repeated_b"
class = "repeated"
seed = 402
driver = ["sg13g2_buf_8", "A"]
layers = ["Metal1", "Metal2"]
fanout = [1, 2]
length_um = [500, 1000]
length_um2 = [100, 300]
branch_um = [2, 10]
sinks = [["sg13g2_mux2_2", "S"], ["sg13g2_buf_8", "A"]]

[[case]]
name = "repeated_c"
class = "repeated"
seed = 403
driver = ["sg13g2_mux2_2", "A1"]
layers = ["Metal2"]
fanout = [2, 3]
length_um = [50, 200]
length_um2 = [500, 1500]
branch_um = [2, 10]
sinks = [["sg13g2_ebufn_2", "A"], ["sg13g2_xnor2_1", "B"], ["sg13g2_nand2b_2", "A_N"]]

[[case]]
name = "repeated_d"
class = "repeated"
seed = 404
driver = ["sg13g2_nand2b_2", "B"]
repeater = "sg13g2_ebufn_2"
layers = ["Metal2", "Metal3"]
fanout = [3, 3]
length_um = [200, 600]
length_um2 = [200, 800]
branch_um = [2, 10]
sinks = [["sg13g2_a221oi_1", "B1"], ["sg13g2_mux2_2", "A0"], ["sg13g2_ebufn_2", "TE_B"]]
