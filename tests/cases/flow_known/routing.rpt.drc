violation type: Short
	srcs: net:_095_ net:_097_
	bbox = (95.4200, 100.7000) - (95.6200, 100.9000) on Layer Metal2
violation type: Metal Spacing
	srcs: net:net26 net:VSS
	bbox = (33.5050, 113.2550) - (33.7050, 113.5450) on Layer Metal2
