# rowgm.passives, built by `rowgm tables` from ngspice runs of the kit's models
[header]
format = 2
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
vds = 0.6
kit_slope = 5.456
densities = [3e-05, 1.687024e-05, 9.486833e-06, 5.334838e-06, 3e-06, 1.687024e-06, 9.486833e-07, 5.334838e-07, 3e-07, 1.687024e-07, 9.486833e-08, 5.334838e-08, 3e-08, 1.687024e-08, 9.486833e-09]
reference = 3e-06
current = [[3e-05, 7.5e-06], [1.687024e-05, 4.21756e-06], [9.486833e-06, 2.371708e-06], [5.334838e-06, 1.333709e-06], [3e-06, 7.5e-07], [1.687024e-06, 4.21756e-07], [9.486833e-07, 2.371708e-07], [5.334838e-07, 1.333709e-07], [3e-07, 7.5e-08], [1.687024e-07, 4.21756e-08], [9.486833e-08, 2.371708e-08], [5.334838e-08, 1.333709e-08], [3e-08, 7.5e-09], [1.687024e-08, 4.21756e-09], [9.486833e-09, 2.371708e-09]]
gm_id = [[3.499937, 3.560847], [4.889494, 4.813899], [6.682477, 6.457036], [8.937873, 8.587181], [11.55087, 11.15636], [14.28117, 13.95782], [16.85905, 16.71375], [19.08173, 19.17533], [20.86427, 21.1893], [22.24944, 22.73878], [23.3575, 23.91791], [24.31041, 24.87116], [25.1769, 25.71445], [25.97088, 26.49768], [26.67975, 27.22047]]
overdrive = [[0.517131, 0.536697], [0.3766841, 0.3970747], [0.275162, 0.2933544], [0.2002741, 0.2158044], [0.1434827, 0.1569359], [0.0986554, 0.1108466], [0.06159752, 0.07323306], [0.02955653, 0.0411583], [0.0007493624, 0.01265859], [-0.02593616, -0.01351903], [-0.05117078, -0.03817186], [-0.07532057, -0.06175961], [-0.09858359, -0.08451626], [-0.1210898, -0.106565], [-0.1429518, -0.127994]]
pair_sigma = [[8.092918, 3.968743], [7.839325, 3.830141], [7.714082, 3.752185], [7.655416, 3.708757], [7.630636, 3.685776], [7.619549, 3.672238], [7.617203, 3.667307], [7.617238, 3.660339], [7.616068, 3.661579], [7.614922, 3.655171], [7.617249, 3.65511], [7.618302, 3.656175], [7.61891, 3.65629], [7.61965, 3.656014], [7.620513, 3.655743]]
pair_slope = [[8.092918, 7.937487], [7.839325, 7.660283], [7.714082, 7.504371], [7.655416, 7.417515], [7.630636, 7.371551], [7.619549, 7.344476], [7.617203, 7.334614], [7.617238, 7.320679], [7.616068, 7.323157], [7.614922, 7.310341], [7.617249, 7.310219], [7.618302, 7.312349], [7.61891, 7.312581], [7.61965, 7.312027], [7.620513, 7.311487]]
device_slope = [[5.722557, 5.612651], [5.54324, 5.416638], [5.45468, 5.306391], [5.413197, 5.244975], [5.395675, 5.212474], [5.387834, 5.193329], [5.386176, 5.186355], [5.386201, 5.176501], [5.385373, 5.178254], [5.384563, 5.169192], [5.386208, 5.169105], [5.386953, 5.170612], [5.387383, 5.170775], [5.387906, 5.170384], [5.388517, 5.170002]]
threshold_slope = [[5.423449, 5.169764], [5.42345, 5.169767], [5.423461, 5.169741], [5.423432, 5.16976], [5.423437, 5.169769], [5.423435, 5.169732], [5.423434, 5.169741], [5.423475, 5.169766], [5.423444, 5.169745], [5.423461, 5.16975], [5.423462, 5.169756], [5.423456, 5.169756], [5.423455, 5.169754], [5.423456, 5.169753], [5.423457, 5.169753]]
gate_per_threshold = [[1.05515, 1.085668], [1.022087, 1.047753], [1.005756, 1.026433], [0.9981126, 1.014549], [0.9948809, 1.008261], [0.9934355, 1.004564], [0.99313, 1.003214], [0.9931271, 1.001303], [0.9929802, 1.001646], [0.9928278, 0.9998919], [0.9931309, 0.9998741], [0.9932694, 1.000165], [0.9933488, 1.000198], [0.9934452, 1.000122], [0.9935576, 1.000048]]
pair_slope_mean = 7.501094
device_slope_mean = 5.304074

[mismatch.pfet]
model = "sky130_fd_pr__pfet_01v8_lvt"
width = 1.0
lengths = [1.0, 4.0]
pairs = 500
vds = 0.6
kit_slope = 10.89
densities = [1e-05, 5.623413e-06, 3.162278e-06, 1.778279e-06, 1e-06, 5.623413e-07, 3.162278e-07, 1.778279e-07, 1e-07, 5.623413e-08, 3.162278e-08, 1.778279e-08, 1e-08, 5.623413e-09, 3.162278e-09, 1.778279e-09, 1e-09, 5.623413e-10, 3.162278e-10, 1.778279e-10, 1e-10]
reference = 1e-06
current = [[1e-05, 2.5e-06], [5.623413e-06, 1.405853e-06], [3.162278e-06, 7.905695e-07], [1.778279e-06, 4.445698e-07], [1e-06, 2.5e-07], [5.623413e-07, 1.405853e-07], [3.162278e-07, 7.905695e-08], [1.778279e-07, 4.445698e-08], [1e-07, 2.5e-08], [5.623413e-08, 1.405853e-08], [3.162278e-08, 7.905695e-09], [1.778279e-08, 4.445698e-09], [1e-08, 2.5e-09], [5.623413e-09, 1.405853e-09], [3.162278e-09, 7.905695e-10], [1.778279e-09, 4.445698e-10], [1e-09, 2.5e-10], [5.623413e-10, 1.405853e-10], [3.162278e-10, 7.905695e-11], [1.778279e-10, 4.445697e-11], [1e-10, 2.5e-11]]
gm_id = [[3.291397, 3.460325], [4.261191, 4.384952], [5.378401, 5.454443], [6.736468, 6.770556], [8.363829, 8.367235], [10.196, 10.19556], [12.08308, 12.12357], [13.84466, 13.97543], [15.34516, 15.59525], [16.54974, 16.90038], [17.53249, 17.9079], [18.42937, 18.72211], [19.36023, 19.48268], [20.36994, 20.29643], [21.42659, 21.19434], [22.46231, 22.13836], [23.41451, 23.06163], [24.24527, 23.90708], [24.94179, 24.64194], [25.5088, 25.25597], [25.96053, 25.7544]]
overdrive = [[0.6686811, 0.6676113], [0.5139724, 0.5197043], [0.3929722, 0.4016753], [0.2968421, 0.3066936], [0.2198902, 0.2300779], [0.1574649, 0.1677271], [0.1056154, 0.1159941], [0.06116626, 0.0718438], [0.02173688, 0.03293014], [-0.01433615, -0.002461287], [-0.04810557, -0.03550753], [-0.08012776, -0.06692553], [-0.1106116, -0.09706656], [-0.1396059, -0.1260233], [-0.1671593, -0.1537839], [-0.1933911, -0.1803583], [-0.2184804, -0.2058283], [-0.2426285, -0.2303347], [-0.266026, -0.2540408], [-0.2888379, -0.2771053], [-0.3111993, -0.2996675]]
pair_sigma = [[10.04308, 4.896444], [10.67643, 5.119926], [11.38591, 5.416563], [12.06087, 5.721109], [12.63886, 5.992888], [13.0929, 6.212891], [13.42609, 6.378918], [13.65918, 6.497722], [13.81691, 6.579245], [13.92342, 6.632095], [14.00008, 6.668386], [14.06307, 6.696151], [14.12264, 6.719379], [14.18122, 6.74189], [14.23671, 6.765517], [14.28602, 6.788197], [14.32764, 6.809024], [14.36132, 6.826138], [14.38778, 6.839441], [14.4082, 6.850217], [14.42382, 6.858997]]
pair_slope = [[10.04308, 9.792887], [10.67643, 10.23985], [11.38591, 10.83313], [12.06087, 11.44222], [12.63886, 11.98578], [13.0929, 12.42578], [13.42609, 12.75784], [13.65918, 12.99544], [13.81691, 13.15849], [13.92342, 13.26419], [14.00008, 13.33677], [14.06307, 13.3923], [14.12264, 13.43876], [14.18122, 13.48378], [14.23671, 13.53103], [14.28602, 13.57639], [14.32764, 13.61805], [14.36132, 13.65228], [14.38778, 13.67888], [14.4082, 13.70043], [14.42382, 13.71799]]
device_slope = [[7.101533, 6.924617], [7.549379, 7.240668], [8.051056, 7.660177], [8.528326, 8.09087], [8.937026, 8.475223], [9.258082, 8.786355], [9.49368, 9.021153], [9.658499, 9.189167], [9.77003, 9.304458], [9.845346, 9.379198], [9.899555, 9.430522], [9.944095, 9.469788], [9.986212, 9.502637], [10.02764, 9.534473], [10.06687, 9.567885], [10.10174, 9.59996], [10.13117, 9.629414], [10.15499, 9.653617], [10.1737, 9.67243], [10.18813, 9.68767], [10.19918, 9.700087]]
threshold_slope = [[10.82504, 10.31863], [10.82503, 10.31868], [10.82504, 10.31867], [10.82504, 10.31864], [10.82505, 10.31865], [10.82505, 10.31865], [10.82505, 10.31867], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31867], [10.82504, 10.31866], [10.82505, 10.31866], [10.82504, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866]]
gate_per_threshold = [[0.6560094, 0.6710736], [0.6973926, 0.7017024], [0.7437405, 0.74236], [0.7878313, 0.7841018], [0.8255867, 0.8213499], [0.855246, 0.8515026], [0.8770103, 0.8742551], [0.8922361, 0.8905388], [0.9025392, 0.9017116], [0.9094969, 0.9089545], [0.9145048, 0.913929], [0.9186192, 0.9177341], [0.92251, 0.9209177], [0.9263368, 0.9240029], [0.9299612, 0.927241], [0.9331825, 0.9303494], [0.9359009, 0.9332038], [0.938101, 0.9355494], [0.9398295, 0.9373726], [0.941163, 0.9388495], [0.9421835, 0.9400529]]
pair_slope_mean = 12.31232
device_slope_mean = 8.706124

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
