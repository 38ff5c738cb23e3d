# ----------------------------------------------------------------------
# full_drive.toml  ngspice drain current at full gate drive
# ----------------------------------------------------------------------

# Read from the characterisation runs of cornerMOSlv.lib with the source
# at 0 V. The gate is at the corner's supply and the drain at the highest
# point of the drain grid not above it. Rows by width, columns by length.

widths  = [0.15, 0.30, 0.60, 1.20]
lengths = [0.13, 0.18, 0.25, 0.40]

[tt.nmos]
vgs     = 1.20
vds     = 1.16
current = [
    [8.172441e-05, 6.764481e-05, 5.621707e-05, 4.143236e-05],
    [1.161102e-04, 1.098799e-04, 9.856245e-05, 7.755258e-05],
    [2.301441e-04, 2.215337e-04, 2.005021e-04, 1.587186e-04],
    [4.852304e-04, 4.642057e-04, 4.179146e-04, 3.288207e-04],
]

[tt.pmos]
vgs     = 1.20
vds     = 1.16
current = [
    [4.733780e-05, 2.990956e-05, 2.087169e-05, 1.324388e-05],
    [6.391685e-05, 4.477583e-05, 3.413910e-05, 2.331703e-05],
    [1.263169e-04, 8.643657e-05, 6.481390e-05, 4.359707e-05],
    [2.510270e-04, 1.678936e-04, 1.239765e-04, 8.225628e-05],
]

[ss_hot.nmos]
vgs     = 1.08
vds     = 1.08
current = [
    [4.527143e-05, 3.608659e-05, 2.941899e-05, 2.116716e-05],
    [6.181926e-05, 5.852572e-05, 5.187527e-05, 3.978007e-05],
    [1.242953e-04, 1.196018e-04, 1.064239e-04, 8.153645e-05],
    [2.646529e-04, 2.530401e-04, 2.231267e-04, 1.690836e-04],
]

[ss_hot.pmos]
vgs     = 1.08
vds     = 1.08
current = [
    [2.368303e-05, 1.528873e-05, 1.067616e-05, 6.670922e-06],
    [3.571377e-05, 2.574608e-05, 1.954150e-05, 1.311299e-05],
    [7.280669e-05, 5.098371e-05, 3.809442e-05, 2.527196e-05],
    [1.448200e-04, 9.974481e-05, 7.350980e-05, 4.822415e-05],
]

[ss_cold.nmos]
vgs     = 1.08
vds     = 1.08
current = [
    [4.881577e-05, 3.934190e-05, 3.388840e-05, 2.673577e-05],
    [6.516520e-05, 6.525643e-05, 6.242220e-05, 5.315320e-05],
    [1.312517e-04, 1.359443e-04, 1.322427e-04, 1.137609e-04],
    [2.828026e-04, 2.922351e-04, 2.835181e-04, 2.428617e-04],
]

[ss_cold.pmos]
vgs     = 1.08
vds     = 1.08
current = [
    [2.682508e-05, 1.930568e-05, 1.462635e-05, 9.826850e-06],
    [3.630641e-05, 2.869640e-05, 2.346143e-05, 1.701684e-05],
    [7.477777e-05, 5.690706e-05, 4.534343e-05, 3.216180e-05],
    [1.515355e-04, 1.114964e-04, 8.713997e-05, 6.091160e-05],
]

[ff_cold.nmos]
vgs     = 1.32
vds     = 1.32
current = [
    [1.328410e-04, 1.141357e-04, 9.617356e-05, 7.175339e-05],
    [1.978284e-04, 1.859672e-04, 1.670597e-04, 1.328798e-04],
    [3.868887e-04, 3.700340e-04, 3.362906e-04, 2.705233e-04],
    [8.060668e-04, 7.673753e-04, 6.956886e-04, 5.586839e-04],
]

[ff_cold.pmos]
vgs     = 1.32
vds     = 1.32
current = [
    [7.320024e-05, 4.655666e-05, 3.352820e-05, 2.222874e-05],
    [1.146459e-04, 7.698693e-05, 5.795482e-05, 3.946549e-05],
    [2.221723e-04, 1.462498e-04, 1.082820e-04, 7.240546e-05],
    [4.401752e-04, 2.828170e-04, 2.058137e-04, 1.352566e-04],
]

[ff_hot.nmos]
vgs     = 1.08
vds     = 1.08
current = [
    [7.574631e-05, 6.357119e-05, 5.049617e-05, 3.456980e-05],
    [1.017392e-04, 9.410846e-05, 8.020525e-05, 5.895579e-05],
    [1.980768e-04, 1.821637e-04, 1.551591e-04, 1.143123e-04],
    [4.137830e-04, 3.736118e-04, 3.146590e-04, 2.297528e-04],
]

[ff_hot.pmos]
vgs     = 1.08
vds     = 1.08
current = [
    [4.265781e-05, 2.441096e-05, 1.621778e-05, 9.916997e-06],
    [6.234479e-05, 3.966019e-05, 2.858347e-05, 1.858850e-05],
    [1.229105e-04, 7.641337e-05, 5.423423e-05, 3.478729e-05],
    [2.435572e-04, 1.477666e-04, 1.032991e-04, 6.542232e-05],
]

[sf_hot.nmos]
vgs     = 1.08
vds     = 1.08
current = [
    [5.185164e-05, 4.210585e-05, 3.415750e-05, 2.424940e-05],
    [7.058660e-05, 6.666673e-05, 5.854388e-05, 4.434467e-05],
    [1.408206e-04, 1.343132e-04, 1.182015e-04, 8.949273e-05],
    [2.985881e-04, 2.819314e-04, 2.456201e-04, 1.839845e-04],
]

[sf_hot.pmos]
vgs     = 1.08
vds     = 1.08
current = [
    [3.695941e-05, 2.177436e-05, 1.464262e-05, 9.011933e-06],
    [5.393467e-05, 3.541791e-05, 2.590432e-05, 1.702169e-05],
    [1.069908e-04, 6.865075e-05, 4.945152e-05, 3.206498e-05],
    [2.125586e-04, 1.331715e-04, 9.450665e-05, 6.051782e-05],
]

[fs_hot.nmos]
vgs     = 1.08
vds     = 1.08
current = [
    [6.700720e-05, 5.590194e-05, 4.477771e-05, 3.099814e-05],
    [9.062088e-05, 8.460620e-05, 7.283589e-05, 5.399288e-05],
    [1.779920e-04, 1.659137e-04, 1.427939e-04, 1.059743e-04],
    [3.739358e-04, 3.429152e-04, 2.918196e-04, 2.144842e-04],
]

[fs_hot.pmos]
vgs     = 1.08
vds     = 1.08
current = [
    [2.770823e-05, 1.722673e-05, 1.187083e-05, 7.384549e-06],
    [4.091518e-05, 2.855601e-05, 2.142215e-05, 1.429492e-05],
    [8.256711e-05, 5.613396e-05, 4.146512e-05, 2.733491e-05],
    [1.642160e-04, 1.095377e-04, 7.977167e-05, 5.197314e-05],
]
