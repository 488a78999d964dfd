# rowgm.passives, built by `rowgm tables` from ngspice runs of the kit's models
[header]
format = 1
kit = "sky130A"
ngspice = "45"
seed = 1
pairs = 500
corner = "tt"
process = "tt"
temperatures = [-40.0, 27.0, 85.0]
room = 27.0

[mismatch.nfet]
model = "sky130_fd_pr__nfet_01v8_lvt"
width = 1.0
lengths = [1.0, 4.0]
pairs = 500
kit_slope = 5.456
current = [3e-06, 7.5e-07]
gm_id = [11.55986, 11.15632]
overdrive = [0.1431607, 0.1569211]
pair_sigma = [7.526598, 3.660036]
pair_slope = [7.526598, 7.320071]
device_slope = [5.322109, 5.176072]
threshold_slope = [5.423457, 5.169753]
gate_per_threshold = [0.9813128, 1.001222]
pair_slope_mean = 7.423335
device_slope_mean = 5.24909
inversion = "moderate"

[mismatch.pfet]
model = "sky130_fd_pr__pfet_01v8_lvt"
width = 1.0
lengths = [1.0, 4.0]
pairs = 500
kit_slope = 10.89
current = [1e-06, 2.5e-07]
gm_id = [8.44984, 8.369578]
overdrive = [0.2160946, 0.229895]
pair_sigma = [12.3936, 5.963451]
pair_slope = [12.3936, 11.9269]
device_slope = [8.763597, 8.433593]
threshold_slope = [10.82505, 10.31866]
gate_per_threshold = [0.8095657, 0.8173144]
pair_slope_mean = 12.16025
device_slope_mean = 8.598595
inversion = "moderate"

[mim.nominal]
ca = 2.0
dw = 0.15
sides = [10.0, 30.0]
area = [1.99985, 1.99985, 1.99985]
perimeter = [0.1515, 0.1515, 0.1515]
capacitance = [[206.045, 1818.045], [206.045, 1818.045], [206.045, 1818.045]]

[mim.high]
ca = 2.23
dw = 0.245
sides = [10.0, 30.0]
area = [2.229554, 2.229554, 2.229554]
perimeter = [0.2776369, 0.2776369, 0.2776369]
capacitance = [[234.0609, 2039.915], [234.0609, 2039.915], [234.0609, 2039.915]]

[mim.low]
ca = 1.78
dw = 0.055
sides = [10.0, 30.0]
area = [1.779982, 1.779982, 1.779982]
perimeter = [0.04912948, 0.04912948, 0.04912948]
capacitance = [[179.9634, 1607.879], [179.9634, 1607.879], [179.9634, 1607.879]]

[xhrpoly.nominal]
rs = 2000.0
head = 1.0
tc1 = -0.00247
tc2 = 2.7e-06
tnom = 25.0
widths = [0.35, 0.69, 1.41, 2.85, 5.73]
lengths = [10.0, 20.0]
sheet = [[2581.578, 2176.656, 2082.718, 2040.086, 2019.739], [2581.578, 2176.656, 2082.718, 2040.086, 2019.739], [2581.578, 2176.656, 2082.718, 2040.086, 2019.739]]
sheet_model = [[3025.5, 2550.949, 2440.857, 2390.894, 2367.049], [2568.853, 2165.927, 2072.452, 2030.03, 2009.784], [2224.081, 1875.233, 1794.303, 1757.575, 1740.046]]
end = [[-109.4019, -3.786459, 22.52962, 22.37049, 15.41645], [-106.4842, -1.386724, 24.30424, 23.53725, 16.10887], [-114.5095, -7.987353, 19.42302, 20.328, 14.20434]]

[xhrpoly.high]
rs = 2300.0
head = 1.125
tc1 = -0.00262
tc2 = 2.7e-06
tnom = 25.0
widths = [0.35, 0.69, 1.41, 2.85, 5.73]
lengths = [10.0, 20.0]
sheet = [[2968.815, 2503.155, 2395.126, 2346.099, 2322.7], [2968.815, 2503.155, 2395.126, 2346.099, 2322.7], [2968.815, 2503.155, 2395.126, 2346.099, 2322.7]]
sheet_model = [[3508.27, 2957.997, 2830.338, 2772.403, 2744.752], [2953.29, 2490.065, 2382.601, 2333.831, 2310.554], [2530.974, 2133.989, 2041.893, 2000.096, 1980.148]]
end = [[-128.5354, -6.594195, 24.25273, 24.63708, 17.08266], [-125.253, -3.894493, 26.24918, 25.94968, 17.86163], [-134.2814, -11.3202, 20.75781, 22.33928, 15.71903]]

[xhrpoly.low]
rs = 1700.0
head = 0.875
tc1 = -0.00232
tc2 = 2.7e-06
tnom = 25.0
widths = [0.35, 0.69, 1.41, 2.85, 5.73]
lengths = [10.0, 20.0]
sheet = [[2194.341, 1850.158, 1770.31, 1734.073, 1716.778], [2194.341, 1850.158, 1770.31, 1734.073, 1716.778], [2194.341, 1850.158, 1770.31, 1734.073, 1716.778]]
sheet_model = [[2550.28, 2150.267, 2057.468, 2015.353, 1995.253], [2184.183, 1841.593, 1762.115, 1726.046, 1708.831], [1910.218, 1610.599, 1541.09, 1509.545, 1494.49]]
end = [[-90.26845, -0.9787232, 20.8065, 20.1039, 13.75024], [-87.71548, 1.121045, 22.35929, 21.12481, 14.3561], [-94.73758, -4.654505, 18.08823, 18.31672, 12.68964]]
