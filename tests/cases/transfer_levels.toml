# VC plateaus of benches/transfer.sp on the ideal loop of generator_nominal
# duty = (VC - 0.2784) / 0.9336, a straight line, so the deviation is that of the sampling

[input]
duration = 21.5e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.300], [1.51e-6, 0.320], [2.76e-6, 0.335], [4.01e-6, 0.350],
            [5.26e-6, 0.365], [6.51e-6, 0.380], [7.76e-6, 0.400], [9.01e-6, 0.550],
            [10.26e-6, 0.750], [11.51e-6, 0.950], [12.76e-6, 1.080], [14.01e-6, 1.095],
            [15.26e-6, 1.110], [16.51e-6, 1.125], [17.76e-6, 1.140], [19.01e-6, 1.160],
            [20.26e-6, 1.200]]
dt       = 0.5e-9

[expect]
levels        = 17
duty_dev_pct  = 0.0
