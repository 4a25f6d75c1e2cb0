* gate unit testbench
.include header.spice
.include cells.spice

* The code and control sources carry only pA of gate leakage, and at the default abstol
* ngspice stops on a convergence failure at their branch currents.
.option abstol=1e-10

* power the gate from its own rail to measure its current
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}

* drive dqs through an inverter like the rxdqs output
Vdqs dqsin 0 pwl( 0 {vdd} 600.0p {vdd} 615.0p 0 3337.0p 0 3352.0p {vdd} 3398.0p {vdd} 3413.0p 0 3421.0p 0
+ 3436.0p {vdd} 3510.0p {vdd} 3525.0p 0 3555.0p 0 3570.0p {vdd} 3586.0p {vdd} 3601.0p 0 3656.0p 0
+ 3671.0p {vdd} 3708.0p {vdd} 3723.0p 0 3736.0p 0 3751.0p {vdd} 3802.0p {vdd} 3817.0p 0 3843.0p 0
+ 3858.0p {vdd} 3938.0p {vdd} 3953.0p 0 3971.0p 0 3986.0p {vdd} 4029.0p {vdd} 4044.0p 0 4066.0p 0
+ 4081.0p {vdd} 4127.0p {vdd} 4142.0p 0 4150.0p 0 4165.0p {vdd} 4239.0p {vdd} 4254.0p 0 4284.0p 0
+ 4299.0p {vdd} 4315.0p {vdd} 4330.0p 0 4385.0p 0 4400.0p {vdd} 4437.0p {vdd} 4452.0p 0 4465.0p 0
+ 4480.0p {vdd} 4531.0p {vdd} 4546.0p 0 4572.0p 0 4587.0p {vdd} 4667.0p {vdd} 4682.0p 0 4700.0p 0
+ 4715.0p {vdd} 4758.0p {vdd} 4773.0p 0 4795.0p 0 4810.0p {vdd} 5466.7p {vdd} 5481.7p 0 5550.0p 0
+ 5565.0p {vdd} 5633.3p {vdd} 5648.3p 0 5716.7p 0 5731.7p {vdd} 5800.0p {vdd} 5815.0p 0 5883.3p 0
+ 5898.3p {vdd} 5966.7p {vdd} 5981.7p 0 6050.0p 0 6065.0p {vdd} 6133.3p {vdd} 6148.3p 0 6216.7p 0
+ 6231.7p {vdd} 6300.0p {vdd} 6315.0p 0 6383.3p 0 6398.3p {vdd} 6466.7p {vdd} 6481.7p 0 6550.0p 0
+ 6565.0p {vdd} 6633.3p {vdd} 6648.3p 0 6716.7p 0 6731.7p {vdd} 6800.0p {vdd} 6815.0p 0 6883.3p 0
+ 6898.3p {vdd} 6966.7p {vdd} 6981.7p 0 7050.0p 0 7065.0p {vdd} 7133.3p {vdd} 7148.3p 0 7216.7p 0
+ 7231.7p {vdd} 7300.0p {vdd} 7315.0p 0 7383.3p 0 7398.3p {vdd} 7466.7p {vdd} 7481.7p 0 7550.0p 0
+ 7565.0p {vdd} 7633.3p {vdd} 7648.3p 0 7716.7p 0 7731.7p {vdd} 7800.0p {vdd} 7815.0p 0 7883.3p 0
+ 7898.3p {vdd} 7966.7p {vdd} 7981.7p 0 8050.0p 0 8065.0p {vdd} 8466.7p {vdd} 8481.7p 0 8503.7p 0
+ 8518.7p {vdd} 8564.7p {vdd} 8579.7p 0 8587.7p 0 8602.7p {vdd} 8676.7p {vdd} 8691.7p 0 8721.7p 0
+ 8736.7p {vdd} 8752.7p {vdd} 8767.7p 0 8822.7p 0 8837.7p {vdd} 8874.7p {vdd} 8889.7p 0 8902.7p 0
+ 8917.7p {vdd} 8968.7p {vdd} 8983.7p 0 9009.7p 0 9024.7p {vdd} 9104.7p {vdd} 9119.7p 0 9137.7p 0
+ 9152.7p {vdd} 9195.7p {vdd} 9210.7p 0 9232.7p 0 9247.7p {vdd} 9293.7p {vdd} 9308.7p 0 9316.7p 0
+ 9331.7p {vdd} 9405.7p {vdd} 9420.7p 0 9450.7p 0 9465.7p {vdd} 9481.7p {vdd} 9496.7p 0 9551.7p 0
+ 9566.7p {vdd} 9603.7p {vdd} 9618.7p 0 9631.7p 0 9646.7p {vdd} 9697.7p {vdd} 9712.7p 0 9738.7p 0
+ 9753.7p {vdd} 9833.7p {vdd} 9848.7p 0 9866.7p 0 9881.7p {vdd} 9924.7p {vdd} 9939.7p 0 9961.7p 0
+ 9976.7p {vdd} 10022.7p {vdd} 10037.7p 0 11859.7p 0 11874.7p {vdd} 11920.7p {vdd} 11935.7p 0
+ 11943.7p 0 11958.7p {vdd} 12032.7p {vdd} 12047.7p 0 12077.7p 0 12092.7p {vdd} 12108.7p {vdd}
+ 12123.7p 0 12178.7p 0 12193.7p {vdd} 12230.7p {vdd} 12245.7p 0 12258.7p 0 12273.7p {vdd}
+ 12324.7p {vdd} 12339.7p 0 12365.7p 0 12380.7p {vdd} 12460.7p {vdd} 12475.7p 0 12493.7p 0
+ 12508.7p {vdd} 12551.7p {vdd} 12566.7p 0 12588.7p 0 12603.7p {vdd} 12649.7p {vdd} 12664.7p 0
+ 12672.7p 0 12687.7p {vdd} 12761.7p {vdd} 12776.7p 0 12806.7p 0 12821.7p {vdd} 12837.7p {vdd}
+ 12852.7p 0 12907.7p 0 12922.7p {vdd} 12959.7p {vdd} 12974.7p 0 12987.7p 0 13002.7p {vdd}
+ 13053.7p {vdd} 13068.7p 0 13094.7p 0 13109.7p {vdd} 13189.7p {vdd} 13204.7p 0 13222.7p 0
+ 13237.7p {vdd} 13280.7p {vdd} 13295.7p 0 13317.7p 0 13332.7p {vdd} 13989.3p {vdd} 14004.3p 0
+ 14072.7p 0 14087.7p {vdd} 14156.0p {vdd} 14171.0p 0 14239.3p 0 14254.3p {vdd} 14322.7p {vdd}
+ 14337.7p 0 14406.0p 0 14421.0p {vdd} 14489.3p {vdd} 14504.3p 0 14572.7p 0 14587.7p {vdd}
+ 14656.0p {vdd} 14671.0p 0 14739.3p 0 14754.3p {vdd} 14822.7p {vdd} 14837.7p 0 14906.0p 0
+ 14921.0p {vdd} 14989.3p {vdd} 15004.3p 0 15072.7p 0 15087.7p {vdd} 15156.0p {vdd} 15171.0p 0
+ 15239.3p 0 15254.3p {vdd} 15322.7p {vdd} 15337.7p 0 15406.0p 0 15421.0p {vdd} 15489.3p {vdd}
+ 15504.3p 0 15572.7p 0 15587.7p {vdd} 15656.0p {vdd} 15671.0p 0 15739.3p 0 15754.3p {vdd}
+ 15822.7p {vdd} 15837.7p 0 15906.0p 0 15921.0p {vdd} 15989.3p {vdd} 16004.3p 0 16072.7p 0
+ 16087.7p {vdd} 16156.0p {vdd} 16171.0p 0 16239.3p 0 16254.3p {vdd} 16322.7p {vdd} 16337.7p 0
+ 16406.0p 0 16421.0p {vdd} 16489.3p {vdd} 16504.3p 0 16572.7p 0 16587.7p {vdd} 16656.0p {vdd}
+ 16671.0p 0 16739.3p 0 16754.3p {vdd} 16822.7p {vdd} 16837.7p 0 16906.0p 0 16921.0p {vdd}
+ 16989.3p {vdd} 17004.3p 0 17072.7p 0 17087.7p {vdd} 17156.0p {vdd} 17171.0p 0 17239.3p 0
+ 17254.3p {vdd} 17322.7p {vdd} 17337.7p 0 17406.0p 0 17421.0p {vdd} 17489.3p {vdd} 17504.3p 0
+ 17572.7p 0 17587.7p {vdd} 17656.0p {vdd} 17671.0p 0 17739.3p 0 17754.3p {vdd} 17822.7p {vdd}
+ 17837.7p 0 17906.0p 0 17921.0p {vdd} 18322.7p {vdd} 18337.7p 0 18359.7p 0 18374.7p {vdd}
+ 18420.7p {vdd} 18435.7p 0 18443.7p 0 18458.7p {vdd} 18532.7p {vdd} 18547.7p 0 18577.7p 0
+ 18592.7p {vdd} 18608.7p {vdd} 18623.7p 0 18678.7p 0 18693.7p {vdd} 18730.7p {vdd} 18745.7p 0
+ 18758.7p 0 18773.7p {vdd} 18824.7p {vdd} 18839.7p 0 18865.7p 0 18880.7p {vdd} 18960.7p {vdd}
+ 18975.7p 0 18993.7p 0 19008.7p {vdd} 19051.7p {vdd} 19066.7p 0 19088.7p 0 19103.7p {vdd}
+ 19149.7p {vdd} 19164.7p 0 19172.7p 0 19187.7p {vdd} 19261.7p {vdd} 19276.7p 0 19306.7p 0
+ 19321.7p {vdd} 19337.7p {vdd} 19352.7p 0 19407.7p 0 19422.7p {vdd} 19459.7p {vdd} 19474.7p 0
+ 19487.7p 0 19502.7p {vdd} 19553.7p {vdd} 19568.7p 0 19594.7p 0 19609.7p {vdd} 19689.7p {vdd}
+ 19704.7p 0 19722.7p 0 19737.7p {vdd} 19780.7p {vdd} 19795.7p 0 19817.7p 0 19832.7p {vdd}
+ 19878.7p {vdd} 19893.7p 0 21715.7p 0 21730.7p {vdd} 21776.7p {vdd} 21791.7p 0 21799.7p 0
+ 21814.7p {vdd} 21888.7p {vdd} 21903.7p 0 21933.7p 0 21948.7p {vdd} 21964.7p {vdd} 21979.7p 0
+ 22034.7p 0 22049.7p {vdd} 22086.7p {vdd} 22101.7p 0 22114.7p 0 22129.7p {vdd} 22180.7p {vdd}
+ 22195.7p 0 22221.7p 0 22236.7p {vdd} 22316.7p {vdd} 22331.7p 0 22349.7p 0 22364.7p {vdd}
+ 22407.7p {vdd} 22422.7p 0 22444.7p 0 22459.7p {vdd} 22505.7p {vdd} 22520.7p 0 22528.7p 0
+ 22543.7p {vdd} 22617.7p {vdd} 22632.7p 0 22662.7p 0 22677.7p {vdd} 22693.7p {vdd} 22708.7p 0
+ 22763.7p 0 22778.7p {vdd} 22815.7p {vdd} 22830.7p 0 22843.7p 0 22858.7p {vdd} 22909.7p {vdd}
+ 22924.7p 0 22950.7p 0 22965.7p {vdd} 23045.7p {vdd} 23060.7p 0 23078.7p 0 23093.7p {vdd}
+ 23136.7p {vdd} 23151.7p 0 23173.7p 0 23188.7p {vdd} 23845.3p {vdd} 23860.3p 0 23928.7p 0
+ 23943.7p {vdd} 24012.0p {vdd} 24027.0p 0 24095.3p 0 24110.3p {vdd} 24178.7p {vdd} 24193.7p 0
+ 24262.0p 0 24277.0p {vdd} 24345.3p {vdd} 24360.3p 0 24428.7p 0 24443.7p {vdd} 24512.0p {vdd}
+ 24527.0p 0 24595.3p 0 24610.3p {vdd} 24678.7p {vdd} 24693.7p 0 24762.0p 0 24777.0p {vdd}
+ 24845.3p {vdd} 24860.3p 0 24928.7p 0 24943.7p {vdd} 25012.0p {vdd} 25027.0p 0 25095.3p 0
+ 25110.3p {vdd} 25178.7p {vdd} 25193.7p 0 25262.0p 0 25277.0p {vdd} 25345.3p {vdd} 25360.3p 0
+ 25428.7p 0 25443.7p {vdd} 25512.0p {vdd} 25527.0p 0 25595.3p 0 25610.3p {vdd} 25678.7p {vdd}
+ 25693.7p 0 25762.0p 0 25777.0p {vdd} 25845.3p {vdd} 25860.3p 0 25928.7p 0 25943.7p {vdd}
+ 26012.0p {vdd} 26027.0p 0 26095.3p 0 26110.3p {vdd} 26178.7p {vdd} 26193.7p 0 26262.0p 0
+ 26277.0p {vdd} 26345.3p {vdd} 26360.3p 0 26428.7p 0 26443.7p {vdd} 26512.0p {vdd} 26527.0p 0
+ 26595.3p 0 26610.3p {vdd} 26678.7p {vdd} 26693.7p 0 26762.0p 0 26777.0p {vdd} 26845.3p {vdd}
+ 26860.3p 0 26928.7p 0 26943.7p {vdd} 27012.0p {vdd} 27027.0p 0 27095.3p 0 27110.3p {vdd}
+ 27178.7p {vdd} 27193.7p 0 27262.0p 0 27277.0p {vdd} 27345.3p {vdd} 27360.3p 0 27428.7p 0
+ 27443.7p {vdd} 27512.0p {vdd} 27527.0p 0 27595.3p 0 27610.3p {vdd} 27678.7p {vdd} 27693.7p 0
+ 27762.0p 0 27777.0p {vdd} 27845.3p {vdd} 27860.3p 0 27928.7p 0 27943.7p {vdd} 28012.0p {vdd}
+ 28027.0p 0 28095.3p 0 28110.3p {vdd} 28178.7p {vdd} 28193.7p 0 28262.0p 0 28277.0p {vdd}
+ 28345.3p {vdd} 28360.3p 0 28428.7p 0 28443.7p {vdd} 28512.0p {vdd} 28527.0p 0 28595.3p 0
+ 28610.3p {vdd} 28678.7p {vdd} 28693.7p 0 28762.0p 0 28777.0p {vdd} 28845.3p {vdd} 28860.3p 0
+ 28928.7p 0 28943.7p {vdd} 29012.0p {vdd} 29027.0p 0 29095.3p 0 29110.3p {vdd} 29178.7p {vdd}
+ 29193.7p 0 29262.0p 0 29277.0p {vdd} 29345.3p {vdd} 29360.3p 0 29428.7p 0 29443.7p {vdd}
+ 29512.0p {vdd} 29527.0p 0 29595.3p 0 29610.3p {vdd} 29678.7p {vdd} 29693.7p 0 29762.0p 0
+ 29777.0p {vdd} 29845.3p {vdd} 29860.3p 0 29928.7p 0 29943.7p {vdd} 30012.0p {vdd} 30027.0p 0
+ 30095.3p 0 30110.3p {vdd} 30178.7p {vdd} 30193.7p 0 30262.0p 0 30277.0p {vdd} 30345.3p {vdd}
+ 30360.3p 0 30428.7p 0 30443.7p {vdd} 30512.0p {vdd} 30527.0p 0 30595.3p 0 30610.3p {vdd}
+ 30678.7p {vdd} 30693.7p 0 30762.0p 0 30777.0p {vdd} 30845.3p {vdd} 30860.3p 0 30928.7p 0
+ 30943.7p {vdd} 31012.0p {vdd} 31027.0p 0 31095.3p 0 31110.3p {vdd} 31178.7p {vdd} 31193.7p 0
+ 31262.0p 0 31277.0p {vdd} 31345.3p {vdd} 31360.3p 0 31428.7p 0 31443.7p {vdd} 31512.0p {vdd}
+ 31527.0p 0 31595.3p 0 31610.3p {vdd} 31678.7p {vdd} 31693.7p 0 31762.0p 0 31777.0p {vdd}
+ 32178.7p {vdd} 32193.7p 0 32215.7p 0 32230.7p {vdd} 32276.7p {vdd} 32291.7p 0 32299.7p 0
+ 32314.7p {vdd} 32388.7p {vdd} 32403.7p 0 32433.7p 0 32448.7p {vdd} 32464.7p {vdd} 32479.7p 0
+ 32534.7p 0 32549.7p {vdd} 32586.7p {vdd} 32601.7p 0 32614.7p 0 32629.7p {vdd} 32680.7p {vdd}
+ 32695.7p 0 32721.7p 0 32736.7p {vdd} 32816.7p {vdd} 32831.7p 0 32849.7p 0 32864.7p {vdd}
+ 32907.7p {vdd} 32922.7p 0 32944.7p 0 32959.7p {vdd} 33005.7p {vdd} 33020.7p 0 33028.7p 0
+ 33043.7p {vdd} 33117.7p {vdd} 33132.7p 0 33162.7p 0 33177.7p {vdd} 33193.7p {vdd} 33208.7p 0
+ 33263.7p 0 33278.7p {vdd} 33315.7p {vdd} 33330.7p 0 33343.7p 0 33358.7p {vdd} 33409.7p {vdd}
+ 33424.7p 0 33450.7p 0 33465.7p {vdd} 33545.7p {vdd} 33560.7p 0 33578.7p 0 33593.7p {vdd}
+ 33636.7p {vdd} 33651.7p 0 33673.7p 0 33688.7p {vdd} 33734.7p {vdd} 33749.7p 0 35071.7p 0
+ 35086.7p {vdd} 35132.7p {vdd} 35147.7p 0 35155.7p 0 35170.7p {vdd} 35244.7p {vdd} 35259.7p 0
+ 35289.7p 0 35304.7p {vdd} 35320.7p {vdd} 35335.7p 0 35390.7p 0 35405.7p {vdd} 35442.7p {vdd}
+ 35457.7p 0 35470.7p 0 35485.7p {vdd} 35536.7p {vdd} 35551.7p 0 35577.7p 0 35592.7p {vdd}
+ 35672.7p {vdd} 35687.7p 0 35705.7p 0 35720.7p {vdd} 35763.7p {vdd} 35778.7p 0 35800.7p 0
+ 35815.7p {vdd} 35861.7p {vdd} 35876.7p 0 35884.7p 0 35899.7p {vdd} 35973.7p {vdd} 35988.7p 0
+ 36018.7p 0 36033.7p {vdd} 36049.7p {vdd} 36064.7p 0 36119.7p 0 36134.7p {vdd} 36171.7p {vdd}
+ 36186.7p 0 36199.7p 0 36214.7p {vdd} 36265.7p {vdd} 36280.7p 0 36306.7p 0 36321.7p {vdd}
+ 36401.7p {vdd} 36416.7p 0 36434.7p 0 36449.7p {vdd} 36492.7p {vdd} 36507.7p 0 36529.7p 0
+ 36544.7p {vdd} 37201.3p {vdd} 37216.3p 0 37284.7p 0 37299.7p {vdd} 37368.0p {vdd} 37383.0p 0
+ 37451.3p 0 37466.3p {vdd} 37534.7p {vdd} 37549.7p 0 37618.0p 0 37633.0p {vdd} 37701.3p {vdd}
+ 37716.3p 0 37784.7p 0 37799.7p {vdd} 37868.0p {vdd} 37883.0p 0 37951.3p 0 37966.3p {vdd}
+ 38034.7p {vdd} 38049.7p 0 38118.0p 0 38133.0p {vdd} 38201.3p {vdd} 38216.3p 0 38284.7p 0
+ 38299.7p {vdd} 38368.0p {vdd} 38383.0p 0 38451.3p 0 38466.3p {vdd} 38534.7p {vdd} 38549.7p 0
+ 38618.0p 0 38633.0p {vdd} 38701.3p {vdd} 38716.3p 0 38784.7p 0 38799.7p {vdd} 39201.3p {vdd}
+ 39216.3p 0 39238.3p 0 39253.3p {vdd} 39299.3p {vdd} 39314.3p 0 39322.3p 0 39337.3p {vdd}
+ 39411.3p {vdd} 39426.3p 0 39456.3p 0 39471.3p {vdd} 39487.3p {vdd} 39502.3p 0 39557.3p 0
+ 39572.3p {vdd} 39609.3p {vdd} 39624.3p 0 39637.3p 0 39652.3p {vdd} 39703.3p {vdd} 39718.3p 0
+ 39744.3p 0 39759.3p {vdd} 39839.3p {vdd} 39854.3p 0 39872.3p 0 39887.3p {vdd} 39930.3p {vdd}
+ 39945.3p 0 39967.3p 0 39982.3p {vdd} 40028.3p {vdd} 40043.3p 0 40051.3p 0 40066.3p {vdd}
+ 40140.3p {vdd} 40155.3p 0 40185.3p 0 40200.3p {vdd} 40216.3p {vdd} 40231.3p 0 40286.3p 0
+ 40301.3p {vdd} 40338.3p {vdd} 40353.3p 0 40366.3p 0 40381.3p {vdd} 40432.3p {vdd} 40447.3p 0
+ 40473.3p 0 40488.3p {vdd} 40568.3p {vdd} 40583.3p 0 40601.3p 0 40616.3p {vdd} 40659.3p {vdd}
+ 40674.3p 0 40696.3p 0 40711.3p {vdd} 40757.3p {vdd} 40772.3p 0 42594.3p 0 42609.3p {vdd}
+ 42655.3p {vdd} 42670.3p 0 42678.3p 0 42693.3p {vdd} 42767.3p {vdd} 42782.3p 0 42812.3p 0
+ 42827.3p {vdd} 42843.3p {vdd} 42858.3p 0 42913.3p 0 42928.3p {vdd} 42965.3p {vdd} 42980.3p 0
+ 42993.3p 0 43008.3p {vdd} 43059.3p {vdd} 43074.3p 0 43100.3p 0 43115.3p {vdd} 43195.3p {vdd}
+ 43210.3p 0 43228.3p 0 43243.3p {vdd} 43286.3p {vdd} 43301.3p 0 43323.3p 0 43338.3p {vdd}
+ 43384.3p {vdd} 43399.3p 0 43407.3p 0 43422.3p {vdd} 43496.3p {vdd} 43511.3p 0 43541.3p 0
+ 43556.3p {vdd} 43572.3p {vdd} 43587.3p 0 43642.3p 0 43657.3p {vdd} 43694.3p {vdd} 43709.3p 0
+ 43722.3p 0 43737.3p {vdd} 43788.3p {vdd} 43803.3p 0 43829.3p 0 43844.3p {vdd} 43924.3p {vdd}
+ 43939.3p 0 43957.3p 0 43972.3p {vdd} 44015.3p {vdd} 44030.3p 0 44052.3p 0 44067.3p {vdd}
+ 44724.0p {vdd} 44739.0p 0 44807.3p 0 44822.3p {vdd} 44890.7p {vdd} 44905.7p 0 44974.0p 0
+ 44989.0p {vdd} 45057.3p {vdd} 45072.3p 0 45140.7p 0 45155.7p {vdd} 45224.0p {vdd} 45239.0p 0
+ 45307.3p 0 45322.3p {vdd} 45390.7p {vdd} 45405.7p 0 45474.0p 0 45489.0p {vdd} 45557.3p {vdd}
+ 45572.3p 0 45640.7p 0 45655.7p {vdd} 45724.0p {vdd} 45739.0p 0 45807.3p 0 45822.3p {vdd}
+ 45890.7p {vdd} 45905.7p 0 45974.0p 0 45989.0p {vdd} 46057.3p {vdd} 46072.3p 0 46140.7p 0
+ 46155.7p {vdd} 46224.0p {vdd} 46239.0p 0 46307.3p 0 46322.3p {vdd} 46390.7p {vdd} 46405.7p 0
+ 46474.0p 0 46489.0p {vdd} 46557.3p {vdd} 46572.3p 0 46640.7p 0 46655.7p {vdd} 46724.0p {vdd}
+ 46739.0p 0 46807.3p 0 46822.3p {vdd} 46890.7p {vdd} 46905.7p 0 46974.0p 0 46989.0p {vdd}
+ 47057.3p {vdd} 47072.3p 0 47140.7p 0 47155.7p {vdd} 47224.0p {vdd} 47239.0p 0 47307.3p 0
+ 47322.3p {vdd} 47724.0p {vdd} 47739.0p 0 47761.0p 0 47776.0p {vdd} 47822.0p {vdd} 47837.0p 0
+ 47845.0p 0 47860.0p {vdd} 47934.0p {vdd} 47949.0p 0 47979.0p 0 47994.0p {vdd} 48010.0p {vdd}
+ 48025.0p 0 48080.0p 0 48095.0p {vdd} 48132.0p {vdd} 48147.0p 0 48160.0p 0 48175.0p {vdd}
+ 48226.0p {vdd} 48241.0p 0 48267.0p 0 48282.0p {vdd} 48362.0p {vdd} 48377.0p 0 48395.0p 0
+ 48410.0p {vdd} 48453.0p {vdd} 48468.0p 0 48490.0p 0 48505.0p {vdd} 48551.0p {vdd} 48566.0p 0
+ 48574.0p 0 48589.0p {vdd} 48663.0p {vdd} 48678.0p 0 48708.0p 0 48723.0p {vdd} 48739.0p {vdd}
+ 48754.0p 0 48809.0p 0 48824.0p {vdd} 48861.0p {vdd} 48876.0p 0 48889.0p 0 48904.0p {vdd}
+ 48955.0p {vdd} 48970.0p 0 48996.0p 0 49011.0p {vdd} 49091.0p {vdd} 49106.0p 0 49124.0p 0
+ 49139.0p {vdd} 49182.0p {vdd} 49197.0p 0 49219.0p 0 49234.0p {vdd} 49280.0p {vdd} 49295.0p 0)
Ndqsp dqs dqsin vdd vdd pmos_lvt l=20n nfin=4
Ndqsn dqs dqsin 0 0 nmos_lvt l=20n nfin=4
Cdqs dqs 0 {0.15f*cspread*wires}

* drive en through a minimum inverter
Ven enin 0 pwl( 0 {vdd} 4053.3p {vdd} 4068.3p 0 10522.7p 0 10537.7p {vdd} 12576.0p {vdd} 12591.0p 0 20378.7p 0
+ 20393.7p {vdd} 22432.0p {vdd} 22447.0p 0 30553.7p 0 30568.7p {vdd} 35788.0p {vdd} 35803.0p 0
+ 41257.3p 0 41272.3p {vdd} 43310.7p {vdd} 43325.7p 0 49780.0p 0 49795.0p {vdd})
Nenp en enin vdd vdd pmos_lvt l=20n nfin=1
Nenn en enin 0 0 nmos_lvt l=20n nfin=1

* set the code and mode levels
Vf0 f0 0 pwl( 0 0)
Vf1 f1 0 pwl( 0 0)
Vf2 f2 0 pwl( 0 0)
Vf3 f3 0 pwl( 0 0)
Vf4 f4 0 pwl( 0 0 200.0p 0 215.0p {vdd})
Vbl32 bl32 0 pwl( 0 0 11322.7p 0 11337.7p {vdd} 21178.7p {vdd} 21193.7p 0)
Vcont cont 0 pwl( 0 0 21178.7p 0 21193.7p {vdd} 34534.7p {vdd} 34549.7p 0)

* place the gate
xgate dqs en cont f0 f1 f2 f3 f4 bl32 out run vddg 0 gate

* load out with the dcc input and run with two demux resets
Cout out 0 {0.15f*cspread*wires}
Nlop lo out vdd vdd pmos_lvt l=20n nfin=4
Nlon lo out 0 0 nmos_lvt l=20n nfin=4
Crun run 0 {0.15f*cspread*wires}
Nr1p r1 run vdd vdd pmos_lvt l=20n nfin=2
Nr1n r1 run 0 0 nmos_lvt l=20n nfin=2
Nr2p r2 run vdd vdd pmos_lvt l=20n nfin=2
Nr2n r2 run 0 0 nmos_lvt l=20n nfin=2

.control
set noaskquit
tran 1p 51080p
echo "gate: transient done, measuring"
let th = v(vdd)[0] / 2
let vsup = v(vdd)[0]
if time[length(time) - 1] < 51079p
  echo "error: run stopped early"
  quit 1
end

* find the edges of out
let n = length(time)
let last = n - 1
let prior = n - 2
let high = v(out) gt th
let now = high[1,$&last]
let before = high[0,$&prior]
let later = time[1,$&last]
let falls = (before - now) gt 0.5
let rises = (now - before) gt 0.5

* check burst bl16
let inside = (later gt 4053.3p) and (later lt 10822.7p)
let count = mean(falls * inside) * length(falls)
let countr = mean(rises * inside) * length(rises)
echo "gate_bl16_out_falls = $&count"
echo "gate_bl16_out_rises = $&countr"
meas tran bl16_open when v(run)=$&th rise=1 td=3953.3p
meas tran bl16_first_out when v(out)=$&th rise=1 td=4053.3p
meas tran bl16_first_dqs when v(dqs)=$&th rise=1 td=4800.0p
let first_ps = (bl16_first_out - bl16_first_dqs) * 1e12
let open_margin_ps = (bl16_first_dqs - bl16_open) * 1e12
echo "gate_bl16_first_edge_delay_ps = $&first_ps"
echo "gate_bl16_open_before_first_edge_ps = $&open_margin_ps"
meas tran bl16_pre_peak max v(out) from=4053.3p to=5466.7p
echo "gate_bl16_out_peak_before_v = $&bl16_pre_peak"
meas tran bl16_post_peak max v(out) from=8110.0p to=10522.7p
echo "gate_bl16_out_peak_after_close_v = $&bl16_post_peak"
meas tran bl16_close trig v(dqs) val=$&th fall=1 td=8020.0p targ v(out) val=$&th fall=1 td=8020.0p
let close_ps = bl16_close * 1e12
echo "gate_bl16_last_fall_delay_ps = $&close_ps"
meas tran bl16_run_off trig v(en) val=$&th fall=1 td=10422.7p targ v(run) val=$&th fall=1 td=10422.7p
let runoff_ps = bl16_run_off * 1e12
echo "gate_bl16_run_fall_delay_ps = $&runoff_ps"

* check burst bl32
let inside = (later gt 12576.0p) and (later lt 20678.7p)
let count = mean(falls * inside) * length(falls)
let countr = mean(rises * inside) * length(rises)
echo "gate_bl32_out_falls = $&count"
echo "gate_bl32_out_rises = $&countr"
meas tran bl32_open when v(run)=$&th rise=1 td=12476.0p
meas tran bl32_first_out when v(out)=$&th rise=1 td=12576.0p
meas tran bl32_first_dqs when v(dqs)=$&th rise=1 td=13322.7p
let first_ps = (bl32_first_out - bl32_first_dqs) * 1e12
let open_margin_ps = (bl32_first_dqs - bl32_open) * 1e12
echo "gate_bl32_first_edge_delay_ps = $&first_ps"
echo "gate_bl32_open_before_first_edge_ps = $&open_margin_ps"
meas tran bl32_pre_peak max v(out) from=12576.0p to=13989.3p
echo "gate_bl32_out_peak_before_v = $&bl32_pre_peak"
meas tran bl32_post_peak max v(out) from=17966.0p to=20378.7p
echo "gate_bl32_out_peak_after_close_v = $&bl32_post_peak"
meas tran bl32_close trig v(dqs) val=$&th fall=1 td=17876.0p targ v(out) val=$&th fall=1 td=17876.0p
let close_ps = bl32_close * 1e12
echo "gate_bl32_last_fall_delay_ps = $&close_ps"
meas tran bl32_run_off trig v(en) val=$&th fall=1 td=20278.7p targ v(run) val=$&th fall=1 td=20278.7p
let runoff_ps = bl32_run_off * 1e12
echo "gate_bl32_run_fall_delay_ps = $&runoff_ps"

* check burst cont
let inside = (later gt 22432.0p) and (later lt 34034.7p)
let count = mean(falls * inside) * length(falls)
let countr = mean(rises * inside) * length(rises)
echo "gate_cont_out_falls = $&count"
echo "gate_cont_out_rises = $&countr"
meas tran cont_open when v(run)=$&th rise=1 td=22332.0p
meas tran cont_first_out when v(out)=$&th rise=1 td=22432.0p
meas tran cont_first_dqs when v(dqs)=$&th rise=1 td=23178.7p
let first_ps = (cont_first_out - cont_first_dqs) * 1e12
let open_margin_ps = (cont_first_dqs - cont_open) * 1e12
echo "gate_cont_first_edge_delay_ps = $&first_ps"
echo "gate_cont_open_before_first_edge_ps = $&open_margin_ps"
meas tran cont_pre_peak max v(out) from=22432.0p to=23845.3p
echo "gate_cont_out_peak_before_v = $&cont_pre_peak"
meas tran cont_close trig v(dqs) val=$&th fall=1 td=31732.0p targ v(out) val=$&th fall=1 td=31732.0p
let close_ps = cont_close * 1e12
meas tran cont_run_off trig v(en) val=$&th fall=1 td=30453.7p targ v(run) val=$&th fall=1 td=30453.7p
let runoff_ps = cont_run_off * 1e12
echo "gate_cont_run_fall_delay_ps = $&runoff_ps"
meas tran cont_clear_peak max v(out) from=30703.7p to=34034.7p
echo "gate_cont_out_peak_after_en_v = $&cont_clear_peak"

* check burst miss
let inside = (later gt 35788.0p) and (later lt 41557.3p)
let count = mean(falls * inside) * length(falls)
let countr = mean(rises * inside) * length(rises)
echo "gate_miss_out_falls = $&count"
echo "gate_miss_out_rises = $&countr"
meas tran miss_open when v(run)=$&th rise=1 td=35688.0p
meas tran miss_first_out when v(out)=$&th rise=1 td=35788.0p
meas tran miss_first_dqs when v(dqs)=$&th rise=1 td=36534.7p
let first_ps = (miss_first_out - miss_first_dqs) * 1e12
let open_margin_ps = (miss_first_dqs - miss_open) * 1e12
echo "gate_miss_first_edge_delay_ps = $&first_ps"
echo "gate_miss_open_before_first_edge_ps = $&open_margin_ps"
meas tran miss_pre_peak max v(out) from=35788.0p to=37201.3p
echo "gate_miss_out_peak_before_v = $&miss_pre_peak"
meas tran miss_close trig v(dqs) val=$&th fall=1 td=38754.7p targ v(out) val=$&th fall=1 td=38754.7p
let close_ps = miss_close * 1e12
meas tran miss_run_off trig v(en) val=$&th fall=1 td=41157.3p targ v(run) val=$&th fall=1 td=41157.3p
let runoff_ps = miss_run_off * 1e12
echo "gate_miss_run_fall_delay_ps = $&runoff_ps"

* check burst after
let inside = (later gt 43310.7p) and (later lt 50080.0p)
let count = mean(falls * inside) * length(falls)
let countr = mean(rises * inside) * length(rises)
echo "gate_after_out_falls = $&count"
echo "gate_after_out_rises = $&countr"
meas tran after_open when v(run)=$&th rise=1 td=43210.7p
meas tran after_first_out when v(out)=$&th rise=1 td=43310.7p
meas tran after_first_dqs when v(dqs)=$&th rise=1 td=44057.3p
let first_ps = (after_first_out - after_first_dqs) * 1e12
let open_margin_ps = (after_first_dqs - after_open) * 1e12
echo "gate_after_first_edge_delay_ps = $&first_ps"
echo "gate_after_open_before_first_edge_ps = $&open_margin_ps"
meas tran after_pre_peak max v(out) from=43310.7p to=44724.0p
echo "gate_after_out_peak_before_v = $&after_pre_peak"
meas tran after_post_peak max v(out) from=47367.3p to=49780.0p
echo "gate_after_out_peak_after_close_v = $&after_post_peak"
meas tran after_close trig v(dqs) val=$&th fall=1 td=47277.3p targ v(out) val=$&th fall=1 td=47277.3p
let close_ps = after_close * 1e12
echo "gate_after_last_fall_delay_ps = $&close_ps"
meas tran after_run_off trig v(en) val=$&th fall=1 td=49680.0p targ v(run) val=$&th fall=1 td=49680.0p
let runoff_ps = after_run_off * 1e12
echo "gate_after_run_fall_delay_ps = $&runoff_ps"

* measure the duty change, out high time less dqs high time
meas tran dqs_high trig v(dqs) val=$&th rise=1 td=15614.3p targ v(dqs) val=$&th fall=1 td=15614.3p
meas tran out_high trig v(out) val=$&th rise=1 td=15614.3p targ v(out) val=$&th fall=1 td=15614.3p
let duty_ps = (out_high - dqs_high) * 1e12
echo "gate_out_duty_change_ps = $&duty_ps"
meas tran dqs_rise when v(dqs)=$&th rise=1 td=15614.3p
meas tran out_rise when v(out)=$&th rise=1 td=15614.3p
let ins_ps = (out_rise - dqs_rise) * 1e12
echo "gate_insertion_delay_ps = $&ins_ps"

* measure power, idle and running
meas tran idle_i avg i(vddg) from=1000p to=2600p
meas tran cont_i avg i(vddg) from=25178.7p to=29178.7p
let idle_uw = -idle_i * vsup * 1e6
let cont_uw = -cont_i * vsup * 1e6
echo "gate_idle_power_uw = $&idle_uw"
echo "gate_running_power_uw = $&cont_uw"
.endc
.end
