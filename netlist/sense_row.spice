* Sense row

.subckt sense_row INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ SAE TH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19
+ TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* Tiles, sign TRIM[5k+4] and magnitude TRIM[5k+3:5k] for amplifier k, TH shared
xamp0 INP0 INN0 SAE TH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q0 VDD VSS sense_amp
xamp1 INP1 INN1 SAE TH TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 Q1 VDD VSS sense_amp
xamp2 INP2 INN2 SAE TH TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 Q2 VDD VSS sense_amp
xamp3 INP3 INN3 SAE TH TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 Q3 VDD VSS sense_amp
xamp4 INP4 INN4 SAE TH TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 Q4 VDD VSS sense_amp
xamp5 INP5 INN5 SAE TH TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 Q5 VDD VSS sense_amp
xamp6 INP6 INN6 SAE TH TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 Q6 VDD VSS sense_amp
xamp7 INP7 INN7 SAE TH TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 Q7 VDD VSS sense_amp

* SAE wire across the row, 48 um of Metal2 split over the tiles
csae0 SAE VSS 1.2f
csae1 SAE VSS 1.2f
csae2 SAE VSS 1.2f
csae3 SAE VSS 1.2f
csae4 SAE VSS 1.2f
csae5 SAE VSS 1.2f
csae6 SAE VSS 1.2f
csae7 SAE VSS 1.2f

* TH wire across the row beside SAE
cth0 TH VSS 1.2f
cth1 TH VSS 1.2f
cth2 TH VSS 1.2f
cth3 TH VSS 1.2f
cth4 TH VSS 1.2f
cth5 TH VSS 1.2f
cth6 TH VSS 1.2f
cth7 TH VSS 1.2f

* Trim wires, half the row on average from the controller side
ctrim0 TRIM0 VSS 5f
ctrim1 TRIM1 VSS 5f
ctrim2 TRIM2 VSS 5f
ctrim3 TRIM3 VSS 5f
ctrim4 TRIM4 VSS 5f
ctrim5 TRIM5 VSS 5f
ctrim6 TRIM6 VSS 5f
ctrim7 TRIM7 VSS 5f
ctrim8 TRIM8 VSS 5f
ctrim9 TRIM9 VSS 5f
ctrim10 TRIM10 VSS 5f
ctrim11 TRIM11 VSS 5f
ctrim12 TRIM12 VSS 5f
ctrim13 TRIM13 VSS 5f
ctrim14 TRIM14 VSS 5f
ctrim15 TRIM15 VSS 5f
ctrim16 TRIM16 VSS 5f
ctrim17 TRIM17 VSS 5f
ctrim18 TRIM18 VSS 5f
ctrim19 TRIM19 VSS 5f
ctrim20 TRIM20 VSS 5f
ctrim21 TRIM21 VSS 5f
ctrim22 TRIM22 VSS 5f
ctrim23 TRIM23 VSS 5f
ctrim24 TRIM24 VSS 5f
ctrim25 TRIM25 VSS 5f
ctrim26 TRIM26 VSS 5f
ctrim27 TRIM27 VSS 5f
ctrim28 TRIM28 VSS 5f
ctrim29 TRIM29 VSS 5f
ctrim30 TRIM30 VSS 5f
ctrim31 TRIM31 VSS 5f
ctrim32 TRIM32 VSS 5f
ctrim33 TRIM33 VSS 5f
ctrim34 TRIM34 VSS 5f
ctrim35 TRIM35 VSS 5f
ctrim36 TRIM36 VSS 5f
ctrim37 TRIM37 VSS 5f
ctrim38 TRIM38 VSS 5f
ctrim39 TRIM39 VSS 5f

* Output wires to the row edge
cq0 Q0 VSS 2f
cq1 Q1 VSS 2f
cq2 Q2 VSS 2f
cq3 Q3 VSS 2f
cq4 Q4 VSS 2f
cq5 Q5 VSS 2f
cq6 Q6 VSS 2f
cq7 Q7 VSS 2f
.ends
