# levels that never reach 12 % or 88 % duty: the fit must refuse them

[input]
duration = 17.0e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.45], [1.51e-6, 0.50], [2.76e-6, 0.55], [4.01e-6, 0.60],
            [5.26e-6, 0.65], [6.51e-6, 0.70], [7.76e-6, 0.75], [9.01e-6, 0.80],
            [10.26e-6, 0.85], [11.51e-6, 0.90], [12.76e-6, 0.95], [14.01e-6, 1.00],
            [15.26e-6, 1.05]]
dt       = 0.5e-9
