# rowgm.passives, built by `rowgm tables` from ngspice runs of the kit's models
[header]
format = 3
kit = "sky130A"
ngspice = "45"
seed = 1
pairs = 500
corner = "tt"
process = "tt"
widths = [1.0, 2.0, 4.0]
temperatures = [-40.0, 27.0, 85.0]
room = 27.0

[mismatch.nfet.w1]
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

[mismatch.nfet.w2]
model = "sky130_fd_pr__nfet_01v8_lvt"
width = 2.0
lengths = [1.0, 4.0]
pairs = 500
vds = 0.6
kit_slope = 5.456
densities = [3e-05, 1.687024e-05, 9.486833e-06, 5.334838e-06, 3e-06, 1.687024e-06, 9.486833e-07, 5.334838e-07, 3e-07, 1.687024e-07, 9.486833e-08, 5.334838e-08, 3e-08, 1.687024e-08, 9.486833e-09]
reference = 3e-06
current = [[6e-05, 1.5e-05], [3.374048e-05, 8.43512e-06], [1.897367e-05, 4.743417e-06], [1.066968e-05, 2.667419e-06], [6e-06, 1.5e-06], [3.374048e-06, 8.43512e-07], [1.897367e-06, 4.743417e-07], [1.066968e-06, 2.667419e-07], [6e-07, 1.5e-07], [3.374048e-07, 8.43512e-08], [1.897367e-07, 4.743417e-08], [1.066968e-07, 2.667419e-08], [6e-08, 1.5e-08], [3.374048e-08, 8.43512e-09], [1.897367e-08, 4.743417e-09]]
gm_id = [[3.606362, 3.711108], [5.025543, 5.026255], [6.854557, 6.735968], [9.140154, 8.917876], [11.76808, 11.5088], [14.49671, 14.30179], [17.06111, 17.02677], [19.26425, 19.45311], [21.03077, 21.45108], [22.40562, 23.01897], [23.511, 24.25734], [24.46701, 25.30242], [25.3404, 26.25152], [26.14261, 27.13855], [26.85939, 27.95289]]
overdrive = [[0.5031288, 0.5106036], [0.3667101, 0.3767734], [0.2678862, 0.277429], [0.1947995, 0.202954], [0.1391787, 0.1460943], [0.0951066, 0.1012719], [0.05854744, 0.06445381], [0.02684391, 0.03289421], [-0.001707122, 0.004774414], [-0.02819678, -0.02108534], [-0.05326301, -0.04542357], [-0.07725633, -0.0686491], [-0.1003695, -0.09097912], [-0.1227292, -0.1125408], [-0.1444464, -0.1334348]]
pair_sigma = [[5.710075, 2.790307], [5.542749, 2.696273], [5.458101, 2.644572], [5.41803, 2.6167], [5.399679, 2.600972], [5.393768, 2.592689], [5.388197, 2.586822], [5.389183, 2.589387], [5.386403, 2.582456], [5.390585, 2.583412], [5.389378, 2.585038], [5.3888, 2.583948], [5.389482, 2.583074], [5.390569, 2.582655], [5.391689, 2.582444]]
pair_slope = [[8.075266, 7.89218], [7.838631, 7.626212], [7.718921, 7.479978], [7.662251, 7.401145], [7.6363, 7.356659], [7.62794, 7.333233], [7.620061, 7.316638], [7.621456, 7.323894], [7.617524, 7.30429], [7.623438, 7.306992], [7.621731, 7.311593], [7.620914, 7.30851], [7.621878, 7.306035], [7.623416, 7.304852], [7.624999, 7.304255]]
device_slope = [[5.710075, 5.580614], [5.542749, 5.392546], [5.458101, 5.289143], [5.41803, 5.2334], [5.399679, 5.201943], [5.393768, 5.185379], [5.388197, 5.173644], [5.389183, 5.178775], [5.386403, 5.164913], [5.390585, 5.166824], [5.389378, 5.170077], [5.3888, 5.167897], [5.389482, 5.166147], [5.390569, 5.165311], [5.391689, 5.164888]]
threshold_slope = [[5.423436, 5.169731], [5.423415, 5.169777], [5.423414, 5.169778], [5.423509, 5.169758], [5.423485, 5.169743], [5.423513, 5.169765], [5.423487, 5.16975], [5.423421, 5.169745], [5.423474, 5.16975], [5.423463, 5.169761], [5.423446, 5.169756], [5.423453, 5.16975], [5.423458, 5.169751], [5.423459, 5.169752], [5.423459, 5.169753]]
gate_per_threshold = [[1.052851, 1.079478], [1.022003, 1.043091], [1.006396, 1.023089], [0.9989896, 1.01231], [0.9956106, 1.006229], [0.9945156, 1.00302], [0.9934931, 1.000753], [0.9936868, 1.001747], [0.9931645, 0.9990643], [0.9939378, 0.9994318], [0.9937182, 1.000062], [0.9936104, 0.9996415], [0.9937353, 0.9993028], [0.9939356, 0.9991408], [0.9941421, 0.999059]]
pair_slope_mean = 7.496479
device_slope_mean = 5.300811

[mismatch.nfet.w4]
model = "sky130_fd_pr__nfet_01v8_lvt"
width = 4.0
lengths = [1.0, 4.0]
pairs = 500
vds = 0.6
kit_slope = 5.456
densities = [3e-05, 1.687024e-05, 9.486833e-06, 5.334838e-06, 3e-06, 1.687024e-06, 9.486833e-07, 5.334838e-07, 3e-07, 1.687024e-07, 9.486833e-08, 5.334838e-08, 3e-08, 1.687024e-08, 9.486833e-09]
reference = 3e-06
current = [[0.00012, 3e-05], [6.748096e-05, 1.687024e-05], [3.794733e-05, 9.486833e-06], [2.133935e-05, 5.334838e-06], [1.2e-05, 3e-06], [6.748096e-06, 1.687024e-06], [3.794733e-06, 9.486833e-07], [2.133935e-06, 5.334838e-07], [1.2e-06, 3e-07], [6.748096e-07, 1.687024e-07], [3.794733e-07, 9.486833e-08], [2.133935e-07, 5.334838e-08], [1.2e-07, 3e-08], [6.748096e-08, 1.687024e-08], [3.794733e-08, 9.486833e-09]]
gm_id = [[3.671047, 3.812022], [5.118701, 5.148012], [6.981189, 6.87202], [9.2977, 9.051188], [11.94972, 11.6214], [14.69413, 14.38071], [17.26924, 17.0709], [19.48063, 19.46999], [21.25539, 21.46831], [22.64144, 23.07363], [23.76167, 24.39174], [24.73616, 25.54968], [25.62974, 26.63083], [26.45166, 27.6528], [27.18647, 28.59307]]
overdrive = [[0.4931084, 0.4980813], [0.3591517, 0.3676191], [0.2621464, 0.2704592], [0.1903583, 0.1972841], [0.1356396, 0.141123], [0.092201, 0.0966385], [0.05611115, 0.05997102], [0.02477896, 0.02845934], [-0.003466569, 0.0003644341], [-0.02968103, -0.02546721], [-0.05448212, -0.04971264], [-0.07821789, -0.07276154], [-0.1010752, -0.0948243], [-0.1231785, -0.1160314], [-0.1446384, -0.1364966]]
pair_sigma = [[4.032198, 1.962447], [3.917051, 1.89741], [3.858938, 1.862289], [3.830755, 1.84349], [3.819351, 1.834147], [3.813686, 1.830437], [3.814497, 1.827113], [3.807362, 1.823712], [3.813317, 1.824375], [3.810446, 1.825933], [3.809343, 1.823903], [3.810409, 1.823486], [3.811694, 1.823487], [3.81275, 1.823511], [3.813445, 1.823494]]
pair_slope = [[8.064396, 7.849789], [7.834102, 7.589641], [7.717876, 7.449155], [7.661511, 7.37396], [7.638701, 7.336588], [7.627372, 7.321749], [7.628994, 7.308451], [7.614723, 7.29485], [7.626634, 7.297501], [7.620891, 7.303734], [7.618685, 7.295611], [7.620819, 7.293945], [7.623388, 7.29395], [7.625501, 7.294045], [7.62689, 7.293977]]
device_slope = [[5.702389, 5.550639], [5.539546, 5.366687], [5.457362, 5.267348], [5.417506, 5.214177], [5.401377, 5.187751], [5.393367, 5.177259], [5.394514, 5.167855], [5.384422, 5.158238], [5.392845, 5.160113], [5.388784, 5.16452], [5.387224, 5.158776], [5.388733, 5.157598], [5.390549, 5.157601], [5.392043, 5.157669], [5.393026, 5.157621]]
threshold_slope = [[5.423419, 5.169778], [5.423521, 5.169746], [5.423506, 5.169734], [5.423382, 5.169778], [5.423464, 5.169774], [5.42338, 5.16977], [5.423479, 5.169775], [5.423462, 5.169745], [5.423477, 5.169765], [5.423433, 5.169747], [5.423455, 5.169749], [5.423464, 5.169752], [5.423463, 5.169753], [5.423459, 5.169754], [5.423457, 5.169753]]
gate_per_threshold = [[1.051438, 1.07367], [1.021393, 1.038095], [1.006242, 1.018882], [0.9989166, 1.008588], [0.9959276, 1.003477], [0.9944659, 1.001449], [0.9946592, 0.9996286], [0.9928017, 0.9977742], [0.9943518, 0.9981329], [0.9936112, 0.9989888], [0.9933195, 0.9978775], [0.9935961, 0.997649], [0.9939311, 0.9976494], [0.9942074, 0.9976624], [0.9943889, 0.9976532]]
pair_slope_mean = 7.487645
device_slope_mean = 5.294564

[mismatch.pfet.w1]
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

[mismatch.pfet.w2]
model = "sky130_fd_pr__pfet_01v8_lvt"
width = 2.0
lengths = [1.0, 4.0]
pairs = 500
vds = 0.6
kit_slope = 10.89
densities = [1e-05, 5.623413e-06, 3.162278e-06, 1.778279e-06, 1e-06, 5.623413e-07, 3.162278e-07, 1.778279e-07, 1e-07, 5.623413e-08, 3.162278e-08, 1.778279e-08, 1e-08, 5.623413e-09, 3.162278e-09, 1.778279e-09, 1e-09, 5.623413e-10, 3.162278e-10, 1.778279e-10, 1e-10]
reference = 1e-06
current = [[2e-05, 5e-06], [1.124683e-05, 2.811706e-06], [6.324556e-06, 1.581139e-06], [3.556558e-06, 8.891395e-07], [2e-06, 5e-07], [1.124683e-06, 2.811706e-07], [6.324556e-07, 1.581139e-07], [3.556558e-07, 8.891395e-08], [2e-07, 5e-08], [1.124683e-07, 2.811707e-08], [6.324556e-08, 1.581139e-08], [3.556558e-08, 8.891395e-09], [2e-08, 5e-09], [1.124683e-08, 2.811707e-09], [6.324556e-09, 1.581139e-09], [3.556558e-09, 8.891395e-10], [2e-09, 5e-10], [1.124683e-09, 2.811707e-10], [6.324556e-10, 1.581139e-10], [3.556558e-10, 8.891395e-11], [2e-10, 5e-11]]
gm_id = [[3.425846, 3.493841], [4.496302, 4.414707], [5.745411, 5.48513], [7.242403, 6.803192], [8.97111, 8.40198], [10.82778, 10.23256], [12.6592, 12.16308], [14.3192, 14.01906], [15.71505, 15.64395], [16.83183, 16.95395], [17.72858, 17.96228], [18.50454, 18.77148], [19.24577, 19.51903], [19.98827, 20.31688], [20.719, 21.19991], [21.40387, 22.13259], [22.01352, 23.04929], [22.53299, 23.89268], [22.96095, 24.62789], [23.30486, 25.24335], [23.57626, 25.74359]]
overdrive = [[0.6187119, 0.6643933], [0.4710868, 0.5176816], [0.3571421, 0.4003897], [0.2674973, 0.3059088], [0.1959001, 0.2296401], [0.1374524, 0.1675334], [0.08831403, 0.115978], [0.04561436, 0.07196923], [0.007296773, 0.03317652], [-0.02805334, -0.002102941], [-0.06135085, -0.03504385], [-0.09312331, -0.0663736], [-0.1236258, -0.09644588], [-0.1529747, -0.1253602], [-0.1812574, -0.1531042], [-0.2085853, -0.1796794], [-0.2350953, -0.2051601], [-0.2609323, -0.2296799], [-0.2862315, -0.2533995], [-0.3111093, -0.2764766], [-0.3356614, -0.2990498]]
pair_sigma = [[7.854256, 3.465424], [8.153277, 3.629139], [8.539605, 3.840026], [8.915903, 4.055058], [9.23445, 4.24591], [9.480953, 4.399787], [9.659964, 4.516385], [9.786025, 4.597828], [9.872985, 4.655375], [9.933501, 4.695862], [9.976373, 4.718826], [10.01047, 4.738781], [10.04111, 4.754187], [10.06969, 4.770048], [10.09622, 4.786666], [10.1193, 4.802431], [10.13852, 4.816359], [10.15462, 4.827568], [10.16716, 4.83744], [10.17661, 4.845978], [10.18399, 4.852696]]
pair_slope = [[11.10759, 9.8017], [11.53048, 10.26475], [12.07683, 10.86123], [12.60899, 11.46944], [13.05948, 12.00925], [13.40809, 12.44448], [13.66125, 12.77427], [13.83953, 13.00462], [13.96251, 13.16739], [14.04809, 13.2819], [14.10872, 13.34686], [14.15695, 13.4033], [14.20028, 13.44687], [14.24069, 13.49173], [14.27821, 13.53874], [14.31085, 13.58333], [14.33803, 13.62272], [14.3608, 13.65442], [14.37853, 13.68235], [14.39189, 13.7065], [14.40234, 13.7255]]
device_slope = [[7.854256, 6.930849], [8.153277, 7.258278], [8.539605, 7.680051], [8.915903, 8.110117], [9.23445, 8.491819], [9.480953, 8.799575], [9.659964, 9.032771], [9.786025, 9.195657], [9.872985, 9.310749], [9.933501, 9.391723], [9.976373, 9.437652], [10.01047, 9.477562], [10.04111, 9.508375], [10.06969, 9.540097], [10.09622, 9.573332], [10.1193, 9.604863], [10.13852, 9.632719], [10.15462, 9.655135], [10.16716, 9.674881], [10.17661, 9.691956], [10.18399, 9.705392]]
threshold_slope = [[10.82508, 10.31869], [10.825, 10.31865], [10.82506, 10.31869], [10.82503, 10.31868], [10.82505, 10.31865], [10.82506, 10.31867], [10.82503, 10.31865], [10.82504, 10.31865], [10.82504, 10.31865], [10.82504, 10.31866], [10.82505, 10.31867], [10.82504, 10.31866], [10.82505, 10.31866], [10.82504, 10.31866], [10.82505, 10.31866], [10.82504, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866]]
gate_per_threshold = [[0.7255521, 0.6716765], [0.7531856, 0.7034125], [0.7888718, 0.7442852], [0.8236369, 0.7859643], [0.8530628, 0.822958], [0.8758338, 0.8527821], [0.8923725, 0.8753833], [0.904017, 0.8911688], [0.9120505, 0.9023224], [0.9176409, 0.9101688], [0.9216007, 0.9146194], [0.9247513, 0.9184879], [0.9275816, 0.9214736], [0.9302212, 0.924548], [0.9326719, 0.9277689], [0.934804, 0.9308245], [0.93658, 0.9335241], [0.9380674, 0.9356965], [0.9392255, 0.9376101], [0.9400982, 0.9392649], [0.9407807, 0.940567]]
pair_slope_mean = 12.53437
device_slope_mean = 8.863135

[mismatch.pfet.w4]
model = "sky130_fd_pr__pfet_01v8_lvt"
width = 4.0
lengths = [1.0, 4.0]
pairs = 500
vds = 0.6
kit_slope = 10.89
densities = [1e-05, 5.623413e-06, 3.162278e-06, 1.778279e-06, 1e-06, 5.623413e-07, 3.162278e-07, 1.778279e-07, 1e-07, 5.623413e-08, 3.162278e-08, 1.778279e-08, 1e-08, 5.623413e-09, 3.162278e-09, 1.778279e-09, 1e-09, 5.623413e-10, 3.162278e-10, 1.778279e-10, 1e-10]
reference = 1e-06
current = [[4e-05, 1e-05], [2.249365e-05, 5.623413e-06], [1.264911e-05, 3.162278e-06], [7.113116e-06, 1.778279e-06], [4e-06, 1e-06], [2.249365e-06, 5.623413e-07], [1.264911e-06, 3.162278e-07], [7.113116e-07, 1.778279e-07], [4e-07, 1e-07], [2.249365e-07, 5.623413e-08], [1.264911e-07, 3.162278e-08], [7.113116e-08, 1.778279e-08], [4e-08, 1e-08], [2.249365e-08, 5.623413e-09], [1.264911e-08, 3.162278e-09], [7.113116e-09, 1.778279e-09], [4e-09, 1e-09], [2.249365e-09, 5.623413e-10], [1.264911e-09, 3.162278e-10], [7.113116e-10, 1.778279e-10], [4e-10, 1e-10]]
gm_id = [[3.546302, 3.574906], [4.615956, 4.495833], [5.858173, 5.569863], [7.347087, 6.892952], [9.071366, 8.495613], [10.9285, 10.32637], [12.75958, 12.25288], [14.41144, 14.10092], [15.79403, 15.71572], [16.90873, 17.01475], [17.83641, 18.01446], [18.68979, 18.81453], [19.55189, 19.55633], [20.44248, 20.34804], [21.32892, 21.22516], [22.16195, 22.15276], [22.90367, 23.0662], [23.53539, 23.90616], [24.05557, 24.63804], [24.47349, 25.25092], [24.80327, 25.74939]]
overdrive = [[0.6065534, 0.6548248], [0.4634081, 0.5110908], [0.3520613, 0.3957504], [0.2639263, 0.3026082], [0.1932366, 0.22726], [0.135383, 0.1657803], [0.08666821, 0.1146503], [0.0442759, 0.07093081], [0.006176429, 0.03233861], [-0.02900946, -0.002801281], [-0.06213677, -0.03563709], [-0.09366212, -0.06688405], [-0.1237786, -0.09689297], [-0.1525729, -0.1257592], [-0.1801363, -0.1534653], [-0.2066046, -0.180012], [-0.2321439, -0.2054708], [-0.2569267, -0.2299752], [-0.2811103, -0.2536848], [-0.3048272, -0.2767547], [-0.3281849, -0.2993215]]
pair_sigma = [[5.481089, 2.428052], [5.680478, 2.546707], [5.954199, 2.698869], [6.227404, 2.852907], [6.462301, 2.989859], [6.645983, 3.100798], [6.779055, 3.183098], [6.873572, 3.243262], [6.937473, 3.283255], [6.982906, 3.309852], [7.017265, 3.331107], [7.044985, 3.342737], [7.071328, 3.354793], [7.096412, 3.366516], [7.119883, 3.377566], [7.139452, 3.388759], [7.15548, 3.398884], [7.16949, 3.408399], [7.180537, 3.416272], [7.18839, 3.42146], [7.194098, 3.425159]]
pair_slope = [[10.96218, 9.712209], [11.36096, 10.18683], [11.9084, 10.79547], [12.45481, 11.41163], [12.9246, 11.95944], [13.29197, 12.40319], [13.55811, 12.73239], [13.74714, 12.97305], [13.87495, 13.13302], [13.96581, 13.23941], [14.03453, 13.32443], [14.08997, 13.37095], [14.14266, 13.41917], [14.19282, 13.46606], [14.23977, 13.51026], [14.2789, 13.55503], [14.31096, 13.59553], [14.33898, 13.6336], [14.36107, 13.66509], [14.37678, 13.68584], [14.3882, 13.70064]]
device_slope = [[7.751431, 6.867569], [8.033409, 7.203174], [8.420509, 7.633553], [8.806879, 8.069239], [9.139074, 8.456598], [9.398839, 8.770382], [9.587032, 9.00316], [9.720699, 9.173331], [9.811068, 9.286448], [9.87532, 9.361675], [9.923911, 9.421793], [9.963113, 9.454687], [10.00037, 9.488788], [10.03584, 9.521945], [10.06903, 9.553199], [10.09671, 9.584856], [10.11938, 9.613494], [10.13919, 9.640409], [10.15481, 9.662677], [10.16592, 9.67735], [10.17399, 9.687813]]
threshold_slope = [[10.82507, 10.31867], [10.82514, 10.3187], [10.82496, 10.31866], [10.82512, 10.31862], [10.82497, 10.31868], [10.825, 10.31866], [10.82507, 10.31867], [10.82508, 10.31868], [10.82506, 10.31867], [10.82503, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82504, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82504, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866], [10.82505, 10.31866]]
gate_per_threshold = [[0.7160578, 0.6655466], [0.7421044, 0.6980691], [0.7778781, 0.739781], [0.8135589, 0.7820074], [0.844258, 0.8195425], [0.8682529, 0.8499537], [0.8856325, 0.8725118], [0.8979795, 0.8890022], [0.9063292, 0.8999654], [0.9122671, 0.9072571], [0.9167547, 0.9130833], [0.9203759, 0.9162706], [0.9238178, 0.9195757], [0.9270946, 0.9227888], [0.9301609, 0.9258177], [0.9327176, 0.9288857], [0.9348114, 0.9316611], [0.9366418, 0.9342694], [0.938085, 0.9364274], [0.939111, 0.9378494], [0.9398567, 0.9388634]]
pair_slope_mean = 12.44202
device_slope_mean = 8.797836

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
