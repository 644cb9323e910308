# Test cell shaped like the kit's inverter: rails, ties, wells and one device of each type
width = 1.44
height = 3.78

[layers]
prBoundary = [[0.0, 0.0, 1.44, 3.78]]
NWell = [[-0.24, 1.75, 1.68, 4.17]]
pSD = [[-0.07, -0.18, 1.51, 0.18], [-0.07, 1.76, 1.51, 3.6]]
Activ = [[0.0, -0.15, 1.44, 0.15], [0.0, 3.63, 1.44, 3.93], [0.31, 0.59, 1.12, 1.33], [0.31, 2.075, 1.12, 3.195]]
GatPoly = [[0.65, 0.41, 0.78, 3.375]]
Cont = [
  [0.16, -0.08, 0.32, 0.08], [0.64, -0.08, 0.8, 0.08], [1.12, -0.08, 1.28, 0.08],
  [0.16, 3.7, 0.32, 3.86], [0.64, 3.7, 0.8, 3.86], [1.12, 3.7, 1.28, 3.86],
  [0.38, 0.66, 0.54, 0.82], [0.38, 2.285, 0.54, 2.445],
]
Metal1 = [[0.0, -0.22, 1.44, 0.22], [0.0, 3.56, 1.44, 4.0], [0.855, 0.61, 1.085, 3.175]]
"Metal1.pin" = [[0.0, -0.22, 1.44, 0.22], [0.0, 3.56, 1.44, 4.0], [0.855, 0.61, 1.085, 3.175]]

[labels]
"Metal1.text" = [["VSS", 0.72, -0.02], ["VDD", 0.705, 3.78], ["Y", 0.98, 1.69]]
