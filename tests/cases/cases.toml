# Written by `python3 -m caslock cases --scale 2`; do not edit by hand, rerun the command.
scale = 2.0
seed = 2026
rings = 26

[[case]]
name = "case_01"
fragment = "blob_3_1_1.2"
kernel = "gabor_45_0.15_270"
x = [
    -0.9020573454709251, -0.8576770130756546, -0.9020573454709251, -0.971240343275165, -1.0023170252998024,
    -0.4022435891795092, -0.1503749903400194, -0.4022435891795092, -0.794873021633385, -0.971240343275165,
    0.7104432149208847, 1.4242227819401718, 0.7104432149208847, -0.4022435891795092, -0.9020573454709251,
    1.4242227819401718, 2.4343144914723744, 1.4242227819401718, -0.1503749903400194, -0.8576770130756546,
    0.7104432149208847, 1.4242227819401718, 0.7104432149208847, -0.4022435891795092, -0.9020573454709251,
]
w = [
    2.4004347558551412e-17, 0.5942907041136578, 1.1667534327056894, 0.8744308479760845, 0.22610801538714714,
    -0.5942907041136579, -2.2929099701217073e-16, 1.4455678359323287, 1.819696069561165, 0.8744308479760842,
    -1.1667534327056894, -1.4455678359323292, -4.217807794302874e-16, 1.4455678359323287, 1.1667534327056894,
    -0.8744308479760838, -1.819696069561165, -1.4455678359323292, -2.2929099701217073e-16, 0.5942907041136578,
    -0.22610801538714653, -0.8744308479760838, -1.1667534327056892, -0.5942907041136579, 2.4004347558551412e-17,
]
codes = [8, 7, 6, 6, 8, 10, 10, 6, 5, 6, 14, 16, 11, 6, 6, 15, 19, 16, 10, 7, 12, 15, 14, 10, 8, 10]
dot = -0.8014962102186953

[[case]]
name = "case_02"
fragment = "edge_0_1"
kernel = "gabor_0_0.15_90"
x = [
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
]
w = [
    0.46398038557652405, 0.7687419749342377, 6.625373189410314e-17, -0.7687419749342375, -0.46398038557652416,
    0.9037103913690697, 1.4973049133670149, 1.3511898872334602e-16, -1.4973049133670149, -0.9037103913690699,
    1.1285977001663303, 1.8699075476090583, 1.7033815064987366e-16, -1.8699075476090583, -1.1285977001663305,
    0.9037103913690697, 1.4973049133670149, 1.3511898872334602e-16, -1.4973049133670149, -0.9037103913690699,
    0.46398038557652405, 0.7687419749342377, 6.625373189410314e-17, -0.7687419749342375, -0.46398038557652416,
]
codes = [8, 7, 8, 13, 14, 7, 6, 8, 14, 15, 6, 5, 8, 15, 16, 7, 6, 8, 14, 15, 8, 7, 8, 13, 14, 10]
dot = -0.70649799161633

[[case]]
name = "case_03"
fragment = "edge_90_0"
kernel = "gabor_90_0.25_90"
x = [
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, 0.0, 1.0206207261596576, 1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
]
w = [
    -6.977688180341276e-17, -1.5003549503258192e-16, -1.9108146255617012e-16, -1.5003549503258192e-16, -6.977688180341276e-17,
    -0.8979098074002376, -1.7488894976702907, -2.1840986711744628, -1.7488894976702907, -0.8979098074002376,
    3.325614960795503e-16, 1.4864533303456534e-16, 1.8192575176797266e-16, 1.4864533303456534e-16, -1.6541955917336833e-16,
    0.8979098074002376, 1.7488894976702907, 2.1840986711744628, 1.7488894976702907, 0.8979098074002376,
    4.3136108202171835e-17, 6.988897927856156e-17, 8.357096845309095e-17, 6.988897927856156e-17, 2.4786224045638546e-16,
]
codes = [12, 12, 12, 12, 12, 14, 16, 16, 16, 14, 8, 8, 10, 12, 12, 6, 4, 4, 4, 6, 8, 8, 8, 8, 8, 10]
dot = -0.6105514263406675

[[case]]
name = "case_04"
fragment = "edge_180_0"
kernel = "gabor_135_0.25_90"
x = [
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 0.0, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
]
w = [
    0.4401857423561596, 0.16848224060642986, -0.883869274633762, -0.7969841649886047, -2.1683658107905243e-16,
    0.1684822406064283, -1.378503289531476, -1.9386045695821177, -3.205973248978773e-16, 0.7969841649886047,
    -0.883869274633762, -1.9386045695821177, 1.2345129507772156e-16, 1.9386045695821181, 0.883869274633762,
    -0.7969841649886047, 4.4876759542289515e-16, 1.9386045695821181, 1.378503289531476, -0.16848224060642886,
    1.8876820124732715e-16, 0.7969841649886048, 0.883869274633762, -0.16848224060642966, -0.44018574235615976,
]
codes = [11, 12, 14, 10, 8, 12, 15, 16, 8, 6, 14, 16, 10, 4, 6, 14, 12, 4, 5, 8, 12, 10, 6, 8, 9, 10]
dot = -0.5100083209409154

[[case]]
name = "case_05"
fragment = "edge_90_1"
kernel = "gabor_90_0.15_0"
x = [
    1.689563716070155, 1.689563716070155, 1.689563716070155, 1.689563716070155, 1.689563716070155,
    -0.6570525562495049, -0.6570525562495049, 0.5162555799103251, 0.5162555799103251, 1.689563716070155,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
]
w = [
    -0.8903194741987726, -1.0458804976145943, -1.1254377246604925, -1.0458804976145943, -0.8903194741987726,
    -0.11807211989162031, 0.45825196248385774, 0.7529963969621768, 0.4582519624838576, -0.11807211989162057,
    0.5658471767759208, 1.7903448579373993, 2.4165791028545085, 1.7903448579373993, 0.5658471767759208,
    -0.11807211989162057, 0.4582519624838576, 0.7529963969621768, 0.45825196248385774, -0.11807211989162031,
    -0.8903194741987726, -1.0458804976145943, -1.1254377246604925, -1.0458804976145943, -0.8903194741987726,
]
codes = [15, 15, 16, 15, 15, 9, 8, 10, 10, 14, 8, 5, 4, 5, 8, 9, 8, 7, 8, 9, 10, 11, 11, 11, 10, 10]
dot = -0.42335638406446513

[[case]]
name = "case_06"
fragment = "smooth_noise_1"
kernel = "gabor_135_0.15_90"
x = [
    -1.350395984187797, -0.5288847331885487, -0.15490717586624317, 0.9538593145630302, 0.792156826649608,
    -0.9152302346796221, 0.2949302096758869, 0.14560095288159453, 0.5698626442412876, 0.8591577116026312,
    0.2556043559731701, 1.5804459333336258, 0.7175270680015928, 0.11923103083914237, -0.23521540505302616,
    0.8231503432527177, 1.308501021636662, -0.4716710584350982, -1.1445215451613762, -1.588789781873292,
    0.955707513199645, 1.3240863396233862, -0.7152447379968904, -1.5822306764212992, -2.0127299326107844,
]
w = [
    -0.22610801538714703, -0.874430847976084, -1.1667534327056894, -0.5942907041136583, -1.5880626416650154e-16,
    -0.8744308479760842, -1.819696069561165, -1.4455678359323287, 3.5220468056221527e-17, 0.5942907041136578,
    -1.1667534327056894, -1.4455678359323287, 9.938372886226044e-17, 1.4455678359323294, 1.1667534327056894,
    -0.5942907041136579, 3.5220468056221527e-17, 1.4455678359323296, 1.819696069561165, 0.8744308479760842,
    6.03836372317965e-17, 0.5942907041136581, 1.1667534327056897, 0.874430847976084, 0.22610801538714662,
]
codes = [8, 11, 12, 13, 12, 10, 14, 13, 11, 11, 13, 16, 11, 7, 7, 13, 13, 6, 4, 5, 12, 11, 6, 5, 6, 10]
dot = -0.3307518827597423

[[case]]
name = "case_07"
fragment = "edge_180_1"
kernel = "gabor_0_0.35_0"
x = [
    1.565247584249853, 1.565247584249853, -0.670820393249937, -0.670820393249937, -0.670820393249937,
    1.565247584249853, 1.565247584249853, -0.670820393249937, -0.670820393249937, -0.670820393249937,
    1.565247584249853, 0.44721359549995804, -0.670820393249937, -0.670820393249937, -0.670820393249937,
    1.565247584249853, -0.670820393249937, -0.670820393249937, -0.670820393249937, -0.670820393249937,
    1.565247584249853, -0.670820393249937, -0.670820393249937, -0.670820393249937, -0.670820393249937,
]
w = [
    -0.0649144785723287, -0.4249883932749539, 1.1160901978011941, -0.4249883932749539, -0.0649144785723287,
    -0.19108018631777351, -0.8924084072798947, 2.1092028244996976, -0.8924084072798947, -0.19108018631777351,
    -0.2556040216340302, -1.1314569771815368, 2.617101814809153, -1.1314569771815368, -0.2556040216340302,
    -0.19108018631777351, -0.8924084072798947, 2.1092028244996976, -0.8924084072798947, -0.19108018631777351,
    -0.0649144785723287, -0.4249883932749539, 1.1160901978011941, -0.4249883932749539, -0.0649144785723287,
]
codes = [13, 14, 6, 10, 9, 14, 15, 4, 10, 9, 14, 13, 3, 11, 9, 14, 10, 4, 10, 9, 13, 10, 6, 10, 9, 10]
dot = -0.23708748278070638

[[case]]
name = "case_08"
fragment = "edge_180_0"
kernel = "gabor_45_0.35_90"
x = [
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 0.0, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
]
w = [
    1.6558657509648742e-16, -0.8884108317855138, -0.03503027153106139, 0.8875251995970317, 0.028788393999825548,
    0.8884108317855138, 4.253080138339196e-16, -2.1609931210995548, -0.05463403460738918, 0.8875251995970317,
    0.03503027153106113, 2.1609931210995548, 1.0033949674063356e-16, -2.1609931210995548, -0.03503027153106139,
    -0.8875251995970317, 0.054634034607389595, 2.1609931210995548, -3.4323440778760695e-16, -0.8884108317855138,
    -0.028788393999825617, -0.8875251995970317, 0.03503027153106161, 0.8884108317855138, -2.395845906234419e-16,
]
codes = [12, 14, 12, 6, 8, 10, 12, 16, 8, 6, 12, 8, 10, 12, 8, 14, 12, 4, 8, 10, 12, 14, 8, 6, 8, 10]
dot = -0.1428219704728385

[[case]]
name = "case_09"
fragment = "smooth_noise_3"
kernel = "gabor_135_0.25_180"
x = [
    -1.7731747442893275, 0.19440466803015571, 1.2013881680095082, -0.6153649078872508, -2.0193698172886854,
    -1.137867782643202, 0.5389990091543142, 1.4215474015702922, -0.26402784770671767, -1.9029288589920115,
    -1.0170391950430602, -0.15879635641478204, 0.5338039571117777, -0.2532452278736602, -0.877394839538508,
    0.31218303310404777, 0.8109853306086143, 1.6455152453164417, 1.0009184375452351, 0.639664955396595,
    -0.3863775950731282, 0.044139209313346583, 0.6890999274717183, 0.6995469278039662, 0.6733909023143206,
]
w = [
    0.28349523083395983, 1.042948036792968, 0.8403525339950888, -0.2383080816569098, -0.30066872596434424,
    1.0429480367929682, 1.2207226824060586, -0.8098046343930474, -1.5894767863572186, -0.23830808165690967,
    0.8403525339950888, -0.8098046343930474, -2.568896220789314, -0.8098046343930468, 0.8403525339950891,
    -0.2383080816569098, -1.5894767863572186, -0.8098046343930468, 1.220722682406059, 1.0429480367929682,
    -0.30066872596434424, -0.23830808165690967, 0.8403525339950891, 1.042948036792968, 0.28349523083395967,
]
codes = [6, 8, 11, 9, 7, 6, 9, 14, 13, 7, 6, 11, 16, 11, 7, 11, 15, 15, 10, 9, 10, 11, 10, 9, 11, 10]
dot = -0.04698820606793515

[[case]]
name = "case_10"
fragment = "smooth_noise_3"
kernel = "gabor_135_0.25_0"
x = [
    -1.7731747442893275, 0.19440466803015571, 1.2013881680095082, -0.6153649078872508, -2.0193698172886854,
    -1.137867782643202, 0.5389990091543142, 1.4215474015702922, -0.26402784770671767, -1.9029288589920115,
    -1.0170391950430602, -0.15879635641478204, 0.5338039571117777, -0.2532452278736602, -0.877394839538508,
    0.31218303310404777, 0.8109853306086143, 1.6455152453164417, 1.0009184375452351, 0.639664955396595,
    -0.3863775950731282, 0.044139209313346583, 0.6890999274717183, 0.6995469278039662, 0.6733909023143206,
]
w = [
    -0.2834952308339597, -1.042948036792968, -0.840352533995089, 0.23830808165690956, 0.3006687259643442,
    -1.042948036792968, -1.2207226824060586, 0.809804634393047, 1.5894767863572183, 0.23830808165690986,
    -0.840352533995089, 0.809804634393047, 2.5688962207893136, 0.809804634393047, -0.840352533995089,
    0.23830808165690986, 1.5894767863572183, 0.809804634393047, -1.2207226824060586, -1.042948036792968,
    0.3006687259643442, 0.23830808165690956, -0.840352533995089, -1.042948036792968, -0.2834952308339597,
]
codes = [7, 12, 14, 8, 5, 10, 14, 11, 6, 6, 10, 8, 6, 8, 10, 10, 8, 12, 14, 13, 9, 10, 13, 13, 12, 10]
dot = 0.04698820606793513

[[case]]
name = "case_11"
fragment = "edge_90_0"
kernel = "gabor_135_0.35_90"
x = [
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, 0.0, 1.0206207261596576, 1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
]
w = [
    0.02878839399982555, 0.8875251995970317, -0.035030271531061384, -0.8884108317855138, -2.351461826627814e-16,
    0.8875251995970317, -0.054634034607389165, -2.1609931210995548, -3.387959998269465e-16, 0.8884108317855138,
    -0.035030271531061384, -2.1609931210995548, 1.0477790470129404e-16, 2.1609931210995548, 0.03503027153106162,
    -0.8884108317855138, 4.2974642179458e-16, 2.1609931210995548, 0.05463403460738961, -0.8875251995970317,
    1.700249830571479e-16, 0.8884108317855138, 0.03503027153106113, -0.8875251995970317, -0.028788393999825614,
]
codes = [12, 10, 12, 14, 12, 10, 12, 16, 12, 10, 8, 12, 10, 8, 12, 10, 8, 4, 8, 10, 8, 6, 8, 10, 8, 10]
dot = 0.1428219704728385

[[case]]
name = "case_12"
fragment = "edge_270_1"
kernel = "gabor_90_0.35_180"
x = [
    -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369,
    -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369,
    -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369, -0.6708203932499369,
    1.5652475842498528, 1.5652475842498528, 0.447213595499958, -0.6708203932499369, -0.6708203932499369,
    1.5652475842498528, 1.5652475842498528, 1.5652475842498528, 1.5652475842498528, 1.5652475842498528,
]
w = [
    0.06491447857232908, 0.19108018631777365, 0.2556040216340304, 0.19108018631777365, 0.06491447857232874,
    0.42498839327495386, 0.8924084072798943, 1.1314569771815366, 0.8924084072798943, 0.42498839327495386,
    -1.1160901978011943, -2.109202824499698, -2.6171018148091534, -2.109202824499698, -1.1160901978011943,
    0.4249883932749543, 0.8924084072798949, 1.1314569771815373, 0.8924084072798943, 0.4249883932749537,
    0.06491447857232861, 0.19108018631777346, 0.25560402163403007, 0.19108018631777346, 0.064914478572329,
]
codes = [9, 8, 8, 8, 9, 8, 7, 6, 7, 8, 11, 13, 14, 13, 11, 12, 11, 9, 7, 8, 13, 13, 13, 13, 13, 10]
dot = 0.23708748278070646

[[case]]
name = "case_13"
fragment = "smooth_noise_1"
kernel = "gabor_135_0.15_270"
x = [
    -1.350395984187797, -0.5288847331885487, -0.15490717586624317, 0.9538593145630302, 0.792156826649608,
    -0.9152302346796221, 0.2949302096758869, 0.14560095288159453, 0.5698626442412876, 0.8591577116026312,
    0.2556043559731701, 1.5804459333336258, 0.7175270680015928, 0.11923103083914237, -0.23521540505302616,
    0.8231503432527177, 1.308501021636662, -0.4716710584350982, -1.1445215451613762, -1.588789781873292,
    0.955707513199645, 1.3240863396233862, -0.7152447379968904, -1.5822306764212992, -2.0127299326107844,
]
w = [
    0.22610801538714714, 0.8744308479760842, 1.1667534327056894, 0.5942907041136579, 3.253588613123556e-17,
    0.8744308479760845, 1.819696069561165, 1.4455678359323287, -2.2075945843948656e-16, -0.5942907041136579,
    1.1667534327056894, 1.4455678359323287, -4.132492408576033e-16, -1.4455678359323292, -1.1667534327056892,
    0.5942907041136579, -2.2075945843948656e-16, -1.4455678359323292, -1.819696069561165, -0.8744308479760838,
    3.253588613123556e-17, -0.5942907041136579, -1.1667534327056894, -0.8744308479760838, -0.22610801538714653,
]
codes = [7, 7, 7, 11, 12, 6, 7, 7, 11, 13, 8, 10, 11, 13, 12, 10, 13, 12, 11, 9, 12, 14, 11, 9, 6, 10]
dot = 0.3307518827597422

[[case]]
name = "case_14"
fragment = "edge_90_1"
kernel = "gabor_90_0.15_180"
x = [
    1.689563716070155, 1.689563716070155, 1.689563716070155, 1.689563716070155, 1.689563716070155,
    -0.6570525562495049, -0.6570525562495049, 0.5162555799103251, 0.5162555799103251, 1.689563716070155,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
    -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049, -0.6570525562495049,
]
w = [
    0.8903194741987726, 1.0458804976145941, 1.1254377246604923, 1.0458804976145941, 0.8903194741987726,
    0.11807211989162031, -0.45825196248385774, -0.7529963969621771, -0.45825196248385774, 0.11807211989162031,
    -0.5658471767759208, -1.7903448579373993, -2.4165791028545085, -1.7903448579373993, -0.5658471767759208,
    0.11807211989162057, -0.4582519624838574, -0.7529963969621765, -0.4582519624838574, 0.11807211989162057,
    0.8903194741987728, 1.0458804976145943, 1.1254377246604927, 1.0458804976145943, 0.8903194741987726,
]
codes = [12, 11, 11, 11, 12, 8, 10, 13, 12, 13, 10, 12, 14, 12, 10, 8, 10, 10, 10, 8, 7, 7, 6, 7, 7, 10]
dot = 0.42335638406446496

[[case]]
name = "case_15"
fragment = "edge_270_0"
kernel = "gabor_45_0.25_90"
x = [
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 0.0, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
]
w = [
    1.897621789995027e-16, -0.7969841649886047, -0.883869274633762, 0.1684822406064283, 0.4401857423561596,
    0.7969841649886048, 4.497615731750707e-16, -1.9386045695821177, -1.378503289531476, 0.16848224060642986,
    0.883869274633762, 1.9386045695821181, 1.2444527282989714e-16, -1.9386045695821177, -0.883869274633762,
    -0.16848224060642966, 1.378503289531476, 1.9386045695821181, -3.1960334714570176e-16, -0.7969841649886047,
    -0.44018574235615976, -0.16848224060642886, 0.883869274633762, 0.7969841649886047, -2.1584260332687687e-16,
]
codes = [8, 10, 10, 8, 7, 6, 8, 12, 11, 8, 10, 8, 10, 12, 10, 12, 9, 8, 12, 14, 13, 12, 10, 10, 12, 10]
dot = 0.5100083209409154

[[case]]
name = "case_16"
fragment = "edge_270_0"
kernel = "gabor_90_0.25_90"
x = [
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 0.0, -1.0206207261596576, -1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
    1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576, 1.0206207261596576,
]
w = [
    -6.977688180341276e-17, -1.5003549503258192e-16, -1.9108146255617012e-16, -1.5003549503258192e-16, -6.977688180341276e-17,
    -0.8979098074002376, -1.7488894976702907, -2.1840986711744628, -1.7488894976702907, -0.8979098074002376,
    3.325614960795503e-16, 1.4864533303456534e-16, 1.8192575176797266e-16, 1.4864533303456534e-16, -1.6541955917336833e-16,
    0.8979098074002376, 1.7488894976702907, 2.1840986711744628, 1.7488894976702907, 0.8979098074002376,
    4.3136108202171835e-17, 6.988897927856156e-17, 8.357096845309095e-17, 6.988897927856156e-17, 2.4786224045638546e-16,
]
codes = [8, 8, 8, 8, 8, 10, 11, 12, 11, 10, 12, 12, 10, 8, 8, 10, 9, 8, 9, 10, 12, 12, 12, 12, 12, 10]
dot = 0.6105514263406675

[[case]]
name = "case_17"
fragment = "edge_0_1"
kernel = "gabor_0_0.15_270"
x = [
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
    -0.75, -0.75, -0.75, 0.5000000000000001, 1.75,
]
w = [
    -0.463980385576524, -0.7687419749342375, -1.2184924144419814e-16, 0.7687419749342377, 0.4639803855765242,
    -0.9037103913690696, -1.4973049133670153, -3.2844501193192677e-16, 1.4973049133670149, 0.90371039136907,
    -1.1285977001663303, -1.8699075476090585, -4.3410249771150967e-16, 1.8699075476090583, 1.1285977001663308,
    -0.9037103913690696, -1.4973049133670153, -3.2844501193192677e-16, 1.4973049133670149, 0.90371039136907,
    -0.463980385576524, -0.7687419749342375, -1.2184924144419814e-16, 0.7687419749342377, 0.4639803855765242,
]
codes = [9, 10, 8, 9, 13, 10, 11, 8, 8, 12, 11, 12, 8, 7, 11, 10, 11, 8, 8, 12, 9, 10, 8, 9, 13, 10]
dot = 0.7064979916163301

[[case]]
name = "case_18"
fragment = "dip_3_1_1.2"
kernel = "gabor_45_0.15_270"
x = [
    0.9020573454709251, 0.8576770130756546, 0.9020573454709251, 0.971240343275165, 1.0023170252998024,
    0.4022435891795092, 0.1503749903400194, 0.4022435891795092, 0.794873021633385, 0.971240343275165,
    -0.7104432149208847, -1.4242227819401718, -0.7104432149208847, 0.4022435891795092, 0.9020573454709251,
    -1.4242227819401718, -2.4343144914723744, -1.4242227819401718, 0.1503749903400194, 0.8576770130756546,
    -0.7104432149208847, -1.4242227819401718, -0.7104432149208847, 0.4022435891795092, 0.9020573454709251,
]
w = [
    2.4004347558551412e-17, 0.5942907041136578, 1.1667534327056894, 0.8744308479760845, 0.22610801538714714,
    -0.5942907041136579, -2.2929099701217073e-16, 1.4455678359323287, 1.819696069561165, 0.8744308479760842,
    -1.1667534327056894, -1.4455678359323292, -4.217807794302874e-16, 1.4455678359323287, 1.1667534327056894,
    -0.8744308479760838, -1.819696069561165, -1.4455678359323292, -2.2929099701217073e-16, 0.5942907041136578,
    -0.22610801538714653, -0.8744308479760838, -1.1667534327056892, -0.5942907041136579, 2.4004347558551412e-17,
]
codes = [12, 11, 9, 10, 12, 12, 10, 8, 8, 10, 11, 10, 9, 8, 9, 9, 9, 10, 10, 11, 9, 9, 11, 12, 12, 10]
dot = 0.8014962102186953
