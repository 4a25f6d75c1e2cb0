demux unit testbench
.include header.spice
.include cells.spice

* power each demux and the bench from its own supply
* Ramp them from zero and start with uic, because ngspice finds no operating point at ff.
Vdde vdde 0 pwl(0 0 100p {vdd})
Vddo vddo 0 pwl(0 0 100p {vdd})
Vddx vddx 0 pwl(0 0 100p {vdd})
Vddb vddb 0 pwl(0 0 100p {vdd})

* drive CK and CKB
Vcksrc cksrc 0 pwl(
+ 0.0000n {vdd} 0.7925n {vdd} 0.8075n 0 0.8758n 0
+ 0.8908n {vdd} 0.9592n {vdd} 0.9742n 0 1.0425n 0
+ 1.0575n {vdd} 1.1258n {vdd} 1.1408n 0 1.2092n 0
+ 1.2242n {vdd} 1.2925n {vdd} 1.3075n 0 1.3758n 0
+ 1.3908n {vdd} 1.4592n {vdd} 1.4742n 0 1.5425n 0
+ 1.5575n {vdd} 1.6258n {vdd} 1.6408n 0 1.7092n 0
+ 1.7242n {vdd} 1.7925n {vdd} 1.8075n 0 1.8758n 0
+ 1.8908n {vdd} 1.9592n {vdd} 1.9742n 0 2.0425n 0
+ 2.0575n {vdd} 2.1258n {vdd} 2.1408n 0 2.2092n 0
+ 2.2242n {vdd} 2.2925n {vdd} 2.3075n 0 2.3758n 0
+ 2.3908n {vdd} 2.4592n {vdd} 2.4742n 0 2.5425n 0
+ 2.5575n {vdd} 2.6258n {vdd} 2.6408n 0 2.7092n 0
+ 2.7242n {vdd} 2.7925n {vdd} 2.8075n 0 2.8758n 0
+ 2.8908n {vdd} 2.9592n {vdd} 2.9742n 0 3.0425n 0
+ 3.0575n {vdd} 3.1258n {vdd} 3.1408n 0 3.2092n 0
+ 3.2242n {vdd} 3.2925n {vdd} 3.3075n 0 3.3758n 0
+ 3.3908n {vdd} 3.4592n {vdd} 3.4742n 0 3.5425n 0
+ 3.5575n {vdd} 3.6258n {vdd} 3.6408n 0 3.7092n 0
+ 3.7242n {vdd} 3.7925n {vdd} 3.8075n 0 3.8758n 0
+ 3.8908n {vdd} 3.9592n {vdd} 3.9742n 0 4.0425n 0
+ 4.0575n {vdd} 4.1258n {vdd} 4.1408n 0 4.2092n 0
+ 4.2242n {vdd} 4.2925n {vdd} 4.3075n 0 4.3758n 0
+ 4.3908n {vdd} 4.4592n {vdd} 4.4742n 0 4.5425n 0
+ 4.5575n {vdd} 4.6258n {vdd} 4.6408n 0 4.7092n 0
+ 4.7242n {vdd} 7.0925n {vdd} 7.1075n 0 7.1725n 0
+ 7.1875n {vdd} 7.2592n {vdd} 7.2742n 0 7.3392n 0
+ 7.3542n {vdd} 7.4258n {vdd} 7.4408n 0 7.5058n 0
+ 7.5208n {vdd} 7.5925n {vdd} 7.6075n 0 7.6725n 0
+ 7.6875n {vdd} 7.7592n {vdd} 7.7742n 0 7.8392n 0
+ 7.8542n {vdd} 7.9258n {vdd} 7.9408n 0 8.0058n 0
+ 8.0208n {vdd} 8.0925n {vdd} 8.1075n 0 8.1725n 0
+ 8.1875n {vdd} 8.2592n {vdd} 8.2742n 0 8.3392n 0
+ 8.3542n {vdd} 8.4258n {vdd} 8.4408n 0 8.5058n 0
+ 8.5208n {vdd} 8.5925n {vdd} 8.6075n 0 8.6725n 0
+ 8.6875n {vdd} 8.7592n {vdd} 8.7742n 0 8.8392n 0
+ 8.8542n {vdd} 8.9258n {vdd} 8.9408n 0 9.0058n 0
+ 9.0208n {vdd} 9.0925n {vdd} 9.1075n 0 9.1725n 0
+ 9.1875n {vdd} 9.2592n {vdd} 9.2742n 0 9.3392n 0
+ 9.3542n {vdd} 9.4258n {vdd} 9.4408n 0 9.5058n 0
+ 9.5208n {vdd} 9.5925n {vdd} 9.6075n 0 9.6725n 0
+ 9.6875n {vdd} 9.7592n {vdd} 9.7742n 0 9.8392n 0
+ 9.8542n {vdd} 9.9258n {vdd} 9.9408n 0 10.0058n 0
+ 10.0208n {vdd} 10.0925n {vdd} 10.1075n 0 10.1725n 0
+ 10.1875n {vdd} 10.2592n {vdd} 10.2742n 0 10.3392n 0
+ 10.3542n {vdd} 10.4258n {vdd} 10.4408n 0 10.5058n 0
+ 10.5208n {vdd} 10.5925n {vdd} 10.6075n 0 10.6725n 0
+ 10.6875n {vdd} 10.7592n {vdd} 10.7742n 0 10.8392n 0
+ 10.8542n {vdd} 10.9258n {vdd} 10.9408n 0 11.0058n 0
+ 11.0208n {vdd} 13.3925n {vdd} 13.4075n 0 13.4792n 0
+ 13.4942n {vdd} 13.5592n {vdd} 13.5742n 0 13.6458n 0
+ 13.6608n {vdd} 13.7258n {vdd} 13.7409n 0 13.8125n 0
+ 13.8275n {vdd} 13.8925n {vdd} 13.9075n 0 13.9792n 0
+ 13.9942n {vdd} 14.0592n {vdd} 14.0742n 0 14.1459n 0
+ 14.1609n {vdd} 14.2259n {vdd} 14.2409n 0 14.3125n 0
+ 14.3275n {vdd} 14.3925n {vdd} 14.4075n 0 14.4792n 0
+ 14.4942n {vdd} 14.5592n {vdd} 14.5742n 0 14.6459n 0
+ 14.6609n {vdd} 14.7259n {vdd} 14.7409n 0 14.8125n 0
+ 14.8275n {vdd} 14.8925n {vdd} 14.9075n 0 14.9792n 0
+ 14.9942n {vdd} 15.0592n {vdd} 15.0742n 0 15.1459n 0
+ 15.1609n {vdd} 15.2259n {vdd} 15.2409n 0 15.3125n 0
+ 15.3275n {vdd} 15.3925n {vdd} 15.4075n 0 15.4792n 0
+ 15.4942n {vdd} 15.5592n {vdd} 15.5742n 0 15.6459n 0
+ 15.6609n {vdd} 15.7259n {vdd} 15.7409n 0 15.8125n 0
+ 15.8275n {vdd} 15.8925n {vdd} 15.9075n 0 15.9792n 0
+ 15.9942n {vdd} 16.0592n {vdd} 16.0742n 0 16.1459n 0
+ 16.1609n {vdd} 16.2259n {vdd} 16.2409n 0 16.3125n 0
+ 16.3275n {vdd} 16.3925n {vdd} 16.4075n 0 16.4792n 0
+ 16.4942n {vdd} 16.5592n {vdd} 16.5742n 0 16.6459n 0
+ 16.6609n {vdd} 16.7259n {vdd} 16.7409n 0 16.8125n 0
+ 16.8275n {vdd} 16.8925n {vdd} 16.9075n 0 16.9792n 0
+ 16.9942n {vdd} 17.0592n {vdd} 17.0742n 0 17.1459n 0
+ 17.1609n {vdd} 17.2259n {vdd} 17.2409n 0 17.3125n 0
+ 17.3275n {vdd}
+ )
Vckbsrc ckbsrc 0 pwl(
+ 0.0000n 0 0.7925n 0 0.8075n {vdd} 0.8758n {vdd}
+ 0.8908n 0 0.9592n 0 0.9742n {vdd} 1.0425n {vdd}
+ 1.0575n 0 1.1258n 0 1.1408n {vdd} 1.2092n {vdd}
+ 1.2242n 0 1.2925n 0 1.3075n {vdd} 1.3758n {vdd}
+ 1.3908n 0 1.4592n 0 1.4742n {vdd} 1.5425n {vdd}
+ 1.5575n 0 1.6258n 0 1.6408n {vdd} 1.7092n {vdd}
+ 1.7242n 0 1.7925n 0 1.8075n {vdd} 1.8758n {vdd}
+ 1.8908n 0 1.9592n 0 1.9742n {vdd} 2.0425n {vdd}
+ 2.0575n 0 2.1258n 0 2.1408n {vdd} 2.2092n {vdd}
+ 2.2242n 0 2.2925n 0 2.3075n {vdd} 2.3758n {vdd}
+ 2.3908n 0 2.4592n 0 2.4742n {vdd} 2.5425n {vdd}
+ 2.5575n 0 2.6258n 0 2.6408n {vdd} 2.7092n {vdd}
+ 2.7242n 0 2.7925n 0 2.8075n {vdd} 2.8758n {vdd}
+ 2.8908n 0 2.9592n 0 2.9742n {vdd} 3.0425n {vdd}
+ 3.0575n 0 3.1258n 0 3.1408n {vdd} 3.2092n {vdd}
+ 3.2242n 0 3.2925n 0 3.3075n {vdd} 3.3758n {vdd}
+ 3.3908n 0 3.4592n 0 3.4742n {vdd} 3.5425n {vdd}
+ 3.5575n 0 3.6258n 0 3.6408n {vdd} 3.7092n {vdd}
+ 3.7242n 0 3.7925n 0 3.8075n {vdd} 3.8758n {vdd}
+ 3.8908n 0 3.9592n 0 3.9742n {vdd} 4.0425n {vdd}
+ 4.0575n 0 4.1258n 0 4.1408n {vdd} 4.2092n {vdd}
+ 4.2242n 0 4.2925n 0 4.3075n {vdd} 4.3758n {vdd}
+ 4.3908n 0 4.4592n 0 4.4742n {vdd} 4.5425n {vdd}
+ 4.5575n 0 4.6258n 0 4.6408n {vdd} 4.7092n {vdd}
+ 4.7242n 0 7.0925n 0 7.1075n {vdd} 7.1725n {vdd}
+ 7.1875n 0 7.2592n 0 7.2742n {vdd} 7.3392n {vdd}
+ 7.3542n 0 7.4258n 0 7.4408n {vdd} 7.5058n {vdd}
+ 7.5208n 0 7.5925n 0 7.6075n {vdd} 7.6725n {vdd}
+ 7.6875n 0 7.7592n 0 7.7742n {vdd} 7.8392n {vdd}
+ 7.8542n 0 7.9258n 0 7.9408n {vdd} 8.0058n {vdd}
+ 8.0208n 0 8.0925n 0 8.1075n {vdd} 8.1725n {vdd}
+ 8.1875n 0 8.2592n 0 8.2742n {vdd} 8.3392n {vdd}
+ 8.3542n 0 8.4258n 0 8.4408n {vdd} 8.5058n {vdd}
+ 8.5208n 0 8.5925n 0 8.6075n {vdd} 8.6725n {vdd}
+ 8.6875n 0 8.7592n 0 8.7742n {vdd} 8.8392n {vdd}
+ 8.8542n 0 8.9258n 0 8.9408n {vdd} 9.0058n {vdd}
+ 9.0208n 0 9.0925n 0 9.1075n {vdd} 9.1725n {vdd}
+ 9.1875n 0 9.2592n 0 9.2742n {vdd} 9.3392n {vdd}
+ 9.3542n 0 9.4258n 0 9.4408n {vdd} 9.5058n {vdd}
+ 9.5208n 0 9.5925n 0 9.6075n {vdd} 9.6725n {vdd}
+ 9.6875n 0 9.7592n 0 9.7742n {vdd} 9.8392n {vdd}
+ 9.8542n 0 9.9258n 0 9.9408n {vdd} 10.0058n {vdd}
+ 10.0208n 0 10.0925n 0 10.1075n {vdd} 10.1725n {vdd}
+ 10.1875n 0 10.2592n 0 10.2742n {vdd} 10.3392n {vdd}
+ 10.3542n 0 10.4258n 0 10.4408n {vdd} 10.5058n {vdd}
+ 10.5208n 0 10.5925n 0 10.6075n {vdd} 10.6725n {vdd}
+ 10.6875n 0 10.7592n 0 10.7742n {vdd} 10.8392n {vdd}
+ 10.8542n 0 10.9258n 0 10.9408n {vdd} 11.0058n {vdd}
+ 11.0208n 0 13.3925n 0 13.4075n {vdd} 13.4792n {vdd}
+ 13.4942n 0 13.5592n 0 13.5742n {vdd} 13.6458n {vdd}
+ 13.6608n 0 13.7258n 0 13.7409n {vdd} 13.8125n {vdd}
+ 13.8275n 0 13.8925n 0 13.9075n {vdd} 13.9792n {vdd}
+ 13.9942n 0 14.0592n 0 14.0742n {vdd} 14.1459n {vdd}
+ 14.1609n 0 14.2259n 0 14.2409n {vdd} 14.3125n {vdd}
+ 14.3275n 0 14.3925n 0 14.4075n {vdd} 14.4792n {vdd}
+ 14.4942n 0 14.5592n 0 14.5742n {vdd} 14.6459n {vdd}
+ 14.6609n 0 14.7259n 0 14.7409n {vdd} 14.8125n {vdd}
+ 14.8275n 0 14.8925n 0 14.9075n {vdd} 14.9792n {vdd}
+ 14.9942n 0 15.0592n 0 15.0742n {vdd} 15.1459n {vdd}
+ 15.1609n 0 15.2259n 0 15.2409n {vdd} 15.3125n {vdd}
+ 15.3275n 0 15.3925n 0 15.4075n {vdd} 15.4792n {vdd}
+ 15.4942n 0 15.5592n 0 15.5742n {vdd} 15.6459n {vdd}
+ 15.6609n 0 15.7259n 0 15.7409n {vdd} 15.8125n {vdd}
+ 15.8275n 0 15.8925n 0 15.9075n {vdd} 15.9792n {vdd}
+ 15.9942n 0 16.0592n 0 16.0742n {vdd} 16.1459n {vdd}
+ 16.1609n 0 16.2259n 0 16.2409n {vdd} 16.3125n {vdd}
+ 16.3275n 0 16.3925n 0 16.4075n {vdd} 16.4792n {vdd}
+ 16.4942n 0 16.5592n 0 16.5742n {vdd} 16.6459n {vdd}
+ 16.6609n 0 16.7259n 0 16.7409n {vdd} 16.8125n {vdd}
+ 16.8275n 0 16.8925n 0 16.9075n {vdd} 16.9792n {vdd}
+ 16.9942n 0 17.0592n 0 17.0742n {vdd} 17.1459n {vdd}
+ 17.1609n 0 17.2259n 0 17.2409n {vdd} 17.3125n {vdd}
+ 17.3275n 0
+ )

* send PRBS7 as the even and odd sampler outputs, 15, 30 and 45 ps after the strobe edge
Vdeven15 dsrce15 0 pwl(
+ 0.0000n {vdd} 1.7925n {vdd} 1.8075n 0 1.9592n 0
+ 1.9742n {vdd} 2.7925n {vdd} 2.8075n 0 3.1258n 0
+ 3.1408n {vdd} 3.7925n {vdd} 3.8075n 0 3.9592n 0
+ 3.9742n {vdd} 4.1258n {vdd} 4.1408n 0 4.2925n 0
+ 4.3075n {vdd} 7.0925n {vdd} 7.1075n 0 7.7592n 0
+ 7.7742n {vdd} 8.0925n {vdd} 8.1075n 0 8.2592n 0
+ 8.2742n {vdd} 8.7592n {vdd} 8.7742n 0 8.9258n 0
+ 8.9408n {vdd} 9.0925n {vdd} 9.1075n 0 9.4258n 0
+ 9.4408n {vdd} 9.7592n {vdd} 9.7742n 0 10.2592n 0
+ 10.2742n {vdd} 10.4258n {vdd} 10.4408n 0 10.5925n 0
+ 10.6075n {vdd} 10.7592n {vdd} 10.7742n 0 10.9258n 0
+ 10.9408n {vdd} 13.5592n {vdd} 13.5742n 0 14.3925n 0
+ 14.4075n {vdd} 14.5592n {vdd} 14.5742n 0 14.7259n 0
+ 14.7409n {vdd} 15.3925n {vdd} 15.4075n 0 15.8925n 0
+ 15.9075n {vdd} 16.3925n {vdd} 16.4075n 0 16.5592n 0
+ 16.5742n {vdd} 16.8925n {vdd} 16.9075n 0 17.0592n 0
+ 17.0742n {vdd}
+ ) td=15p
Vdeven30 dsrce30 0 pwl(
+ 0.0000n {vdd} 1.7925n {vdd} 1.8075n 0 1.9592n 0
+ 1.9742n {vdd} 2.7925n {vdd} 2.8075n 0 3.1258n 0
+ 3.1408n {vdd} 3.7925n {vdd} 3.8075n 0 3.9592n 0
+ 3.9742n {vdd} 4.1258n {vdd} 4.1408n 0 4.2925n 0
+ 4.3075n {vdd} 7.0925n {vdd} 7.1075n 0 7.7592n 0
+ 7.7742n {vdd} 8.0925n {vdd} 8.1075n 0 8.2592n 0
+ 8.2742n {vdd} 8.7592n {vdd} 8.7742n 0 8.9258n 0
+ 8.9408n {vdd} 9.0925n {vdd} 9.1075n 0 9.4258n 0
+ 9.4408n {vdd} 9.7592n {vdd} 9.7742n 0 10.2592n 0
+ 10.2742n {vdd} 10.4258n {vdd} 10.4408n 0 10.5925n 0
+ 10.6075n {vdd} 10.7592n {vdd} 10.7742n 0 10.9258n 0
+ 10.9408n {vdd} 13.5592n {vdd} 13.5742n 0 14.3925n 0
+ 14.4075n {vdd} 14.5592n {vdd} 14.5742n 0 14.7259n 0
+ 14.7409n {vdd} 15.3925n {vdd} 15.4075n 0 15.8925n 0
+ 15.9075n {vdd} 16.3925n {vdd} 16.4075n 0 16.5592n 0
+ 16.5742n {vdd} 16.8925n {vdd} 16.9075n 0 17.0592n 0
+ 17.0742n {vdd}
+ ) td=30p
Vdeven45 dsrce45 0 pwl(
+ 0.0000n {vdd} 1.7925n {vdd} 1.8075n 0 1.9592n 0
+ 1.9742n {vdd} 2.7925n {vdd} 2.8075n 0 3.1258n 0
+ 3.1408n {vdd} 3.7925n {vdd} 3.8075n 0 3.9592n 0
+ 3.9742n {vdd} 4.1258n {vdd} 4.1408n 0 4.2925n 0
+ 4.3075n {vdd} 7.0925n {vdd} 7.1075n 0 7.7592n 0
+ 7.7742n {vdd} 8.0925n {vdd} 8.1075n 0 8.2592n 0
+ 8.2742n {vdd} 8.7592n {vdd} 8.7742n 0 8.9258n 0
+ 8.9408n {vdd} 9.0925n {vdd} 9.1075n 0 9.4258n 0
+ 9.4408n {vdd} 9.7592n {vdd} 9.7742n 0 10.2592n 0
+ 10.2742n {vdd} 10.4258n {vdd} 10.4408n 0 10.5925n 0
+ 10.6075n {vdd} 10.7592n {vdd} 10.7742n 0 10.9258n 0
+ 10.9408n {vdd} 13.5592n {vdd} 13.5742n 0 14.3925n 0
+ 14.4075n {vdd} 14.5592n {vdd} 14.5742n 0 14.7259n 0
+ 14.7409n {vdd} 15.3925n {vdd} 15.4075n 0 15.8925n 0
+ 15.9075n {vdd} 16.3925n {vdd} 16.4075n 0 16.5592n 0
+ 16.5742n {vdd} 16.8925n {vdd} 16.9075n 0 17.0592n 0
+ 17.0742n {vdd}
+ ) td=45p
Vdodd15 dsrco15 0 pwl(
+ 0.0000n {vdd} 0.8758n {vdd} 0.8908n 0 1.0425n 0
+ 1.0575n {vdd} 1.2092n {vdd} 1.2242n 0 1.8758n 0
+ 1.8908n {vdd} 2.0425n {vdd} 2.0575n 0 2.3758n 0
+ 2.3908n {vdd} 2.8758n {vdd} 2.8908n 0 3.2092n 0
+ 3.2242n {vdd} 3.3758n {vdd} 3.3908n 0 3.5425n 0
+ 3.5575n {vdd} 3.8758n {vdd} 3.8908n 0 4.0425n 0
+ 4.0575n {vdd} 4.2092n {vdd} 4.2242n 0 4.7092n 0
+ 4.7242n {vdd} 7.1725n {vdd} 7.1875n 0 7.6725n 0
+ 7.6875n {vdd} 8.0058n {vdd} 8.0208n 0 8.3392n 0
+ 8.3542n {vdd} 8.6725n {vdd} 8.6875n 0 8.8392n 0
+ 8.8542n {vdd} 9.0058n {vdd} 9.0208n 0 9.1725n 0
+ 9.1875n {vdd} 9.3392n {vdd} 9.3542n 0 9.5058n 0
+ 9.5208n {vdd} 9.6725n {vdd} 9.6875n 0 10.8392n 0
+ 10.8542n {vdd} 14.1459n {vdd} 14.1609n 0 14.3125n 0
+ 14.3275n {vdd} 15.1459n {vdd} 15.1609n 0 15.4792n 0
+ 15.4942n {vdd} 16.1459n {vdd} 16.1609n 0 16.3125n 0
+ 16.3275n {vdd} 16.4792n {vdd} 16.4942n 0 16.6459n 0
+ 16.6609n {vdd} 17.1459n {vdd} 17.1609n 0
+ ) td=15p
Vdodd30 dsrco30 0 pwl(
+ 0.0000n {vdd} 0.8758n {vdd} 0.8908n 0 1.0425n 0
+ 1.0575n {vdd} 1.2092n {vdd} 1.2242n 0 1.8758n 0
+ 1.8908n {vdd} 2.0425n {vdd} 2.0575n 0 2.3758n 0
+ 2.3908n {vdd} 2.8758n {vdd} 2.8908n 0 3.2092n 0
+ 3.2242n {vdd} 3.3758n {vdd} 3.3908n 0 3.5425n 0
+ 3.5575n {vdd} 3.8758n {vdd} 3.8908n 0 4.0425n 0
+ 4.0575n {vdd} 4.2092n {vdd} 4.2242n 0 4.7092n 0
+ 4.7242n {vdd} 7.1725n {vdd} 7.1875n 0 7.6725n 0
+ 7.6875n {vdd} 8.0058n {vdd} 8.0208n 0 8.3392n 0
+ 8.3542n {vdd} 8.6725n {vdd} 8.6875n 0 8.8392n 0
+ 8.8542n {vdd} 9.0058n {vdd} 9.0208n 0 9.1725n 0
+ 9.1875n {vdd} 9.3392n {vdd} 9.3542n 0 9.5058n 0
+ 9.5208n {vdd} 9.6725n {vdd} 9.6875n 0 10.8392n 0
+ 10.8542n {vdd} 14.1459n {vdd} 14.1609n 0 14.3125n 0
+ 14.3275n {vdd} 15.1459n {vdd} 15.1609n 0 15.4792n 0
+ 15.4942n {vdd} 16.1459n {vdd} 16.1609n 0 16.3125n 0
+ 16.3275n {vdd} 16.4792n {vdd} 16.4942n 0 16.6459n 0
+ 16.6609n {vdd} 17.1459n {vdd} 17.1609n 0
+ ) td=30p
Vdodd45 dsrco45 0 pwl(
+ 0.0000n {vdd} 0.8758n {vdd} 0.8908n 0 1.0425n 0
+ 1.0575n {vdd} 1.2092n {vdd} 1.2242n 0 1.8758n 0
+ 1.8908n {vdd} 2.0425n {vdd} 2.0575n 0 2.3758n 0
+ 2.3908n {vdd} 2.8758n {vdd} 2.8908n 0 3.2092n 0
+ 3.2242n {vdd} 3.3758n {vdd} 3.3908n 0 3.5425n 0
+ 3.5575n {vdd} 3.8758n {vdd} 3.8908n 0 4.0425n 0
+ 4.0575n {vdd} 4.2092n {vdd} 4.2242n 0 4.7092n 0
+ 4.7242n {vdd} 7.1725n {vdd} 7.1875n 0 7.6725n 0
+ 7.6875n {vdd} 8.0058n {vdd} 8.0208n 0 8.3392n 0
+ 8.3542n {vdd} 8.6725n {vdd} 8.6875n 0 8.8392n 0
+ 8.8542n {vdd} 9.0058n {vdd} 9.0208n 0 9.1725n 0
+ 9.1875n {vdd} 9.3392n {vdd} 9.3542n 0 9.5058n 0
+ 9.5208n {vdd} 9.6725n {vdd} 9.6875n 0 10.8392n 0
+ 10.8542n {vdd} 14.1459n {vdd} 14.1609n 0 14.3125n 0
+ 14.3275n {vdd} 15.1459n {vdd} 15.1609n 0 15.4792n 0
+ 15.4942n {vdd} 16.1459n {vdd} 16.1609n 0 16.3125n 0
+ 16.3275n {vdd} 16.4792n {vdd} 16.4942n 0 16.6459n 0
+ 16.6609n {vdd} 17.1459n {vdd} 17.1609n 0
+ ) td=45p

* raise and drop run slowly
Vrun runsrc 0 pwl(
+ 0.0000n {vdd} 0.4500n {vdd} 0.5500n 0 5.7500n 0
+ 5.8500n {vdd} 6.7500n {vdd} 6.8500n 0 12.0500n 0
+ 12.1500n {vdd} 13.0500n {vdd} 13.1500n 0 18.3500n 0
+ 18.4500n {vdd}
+ )
Nrunp run runsrc vddb vddb pmos_lvt l=20n nfin=1
Nrunn run runsrc 0 0 nmos_lvt l=20n nfin=1
Cwrun run 0 {0.15f*cspread*wires}

* build one even and one odd demux for each d delay
* Each pair has its own strobe and data inverters, so every demux sees the same edges.
.subckt pair cksrc ckbsrc dsrce dsrco run vdde vddo vddb
Nckep cke cksrc vddb vddb pmos_lvt l=20n nfin=4
Ncken cke cksrc 0 0 nmos_lvt l=20n nfin=4
Nckop cko ckbsrc vddb vddb pmos_lvt l=20n nfin=4
Nckon cko ckbsrc 0 0 nmos_lvt l=20n nfin=4
Ndep de dsrce vddb vddb pmos_lvt l=20n nfin=2
Nden de dsrce 0 0 nmos_lvt l=20n nfin=2
Ndop do dsrco vddb vddb pmos_lvt l=20n nfin=2
Ndon do dsrco 0 0 nmos_lvt l=20n nfin=2
* The strobe wires also keep ngspice from stalling on the first CKB edge at ff.
Cwcke cke 0 {0.15f*cspread*wires}
Cwcko cko 0 {0.15f*cspread*wires}
Cwde de 0 {0.15f*cspread*wires}
Cwdo do 0 {0.15f*cspread*wires}
xeven de cke run q0e q1e q2e q3e wclke vdde 0 demux
xodd do cko run q0o q1o q2o q3o wclko vddo 0 demux
xl0e q0e vddb load
xl1e q1e vddb load
xl2e q2e vddb load
xl3e q3e vddb load
xlwe wclke vddb load
xl0o q0o vddb load
xl1o q1o vddb load
xl2o q2o vddb load
xl3o q3o vddb load
xlwo wclko vddb load
.ends pair

* load every output with a 2-fin inverter
.subckt load in vdd
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in 0 0 nmos_lvt l=20n nfin=2
Cw out 0 {0.15f*cspread*wires}
.ends load

* place one pair for each d delay
xd15 cksrc ckbsrc dsrce15 dsrco15 run vddx vddx vddb pair
xd30 cksrc ckbsrc dsrce30 dsrco30 run vdde vddo vddb pair
xd45 cksrc ckbsrc dsrce45 dsrco45 run vddx vddx vddb pair

.control
set noaskquit
echo "demux_tb: transient, d at 15, 30 and 45 ps after the strobe edge"
tran 1p 19.4000n 0 2p uic
let tend = time[length(time)-1]
if tend lt 19.4000n
  echo "Error: demux_tb stopped early at $&tend"
  quit
end
let half = v(vdde)[length(v(vdde))-1]/2

* measure delays and power on the first burst at 30 ps
meas tran t_ck_wclk trig v(xd30.cke) val=$&half rise=1 td=1.4367n targ v(xd30.wclke) val=$&half cross=1 td=1.4667n
meas tran t_ckb_wclk trig v(xd30.cko) val=$&half rise=1 td=1.5200n targ v(xd30.wclko) val=$&half cross=1 td=1.5500n
meas tran t_wclk_q0 trig v(xd30.wclke) val=$&half rise=1 td=3.4667n targ v(xd30.q0e) val=$&half cross=1 td=3.4667n
meas tran t_wclk_q1 trig v(xd30.wclke) val=$&half rise=1 td=3.4667n targ v(xd30.q1e) val=$&half cross=1 td=3.4667n
meas tran t_wclk_q2 trig v(xd30.wclke) val=$&half rise=1 td=2.1333n targ v(xd30.q2e) val=$&half cross=1 td=2.1333n
meas tran t_ck_d trig v(xd30.cke) val=$&half rise=1 td=1.7700n targ v(xd30.de) val=$&half cross=1 td=1.8000n
meas tran i_even avg i(vdde) from=0.8000n to=4.6333n
meas tran i_odd avg i(vddo) from=0.8000n to=4.6333n
meas tran i_idle avg i(vdde) from=6.0000n to=6.7000n
let p_even_uw = -i_even*2*half*1e6
let p_odd_uw = -i_odd*2*half*1e6
let p_idle_uw = -i_idle*2*half*1e6
echo "power_even_uw = $&p_even_uw"
echo "power_odd_uw = $&p_odd_uw"
echo "power_idle_uw = $&p_idle_uw"

* compare every nibble with the sent bits
echo "demux_tb: checking nibbles"
linearize v(vdde) v(xd15.q0e) v(xd15.q1e) v(xd15.q2e) v(xd15.q3e) v(xd15.wclke) v(xd15.q0o) v(xd15.q1o) v(xd15.q2o) v(xd15.q3o) v(xd15.wclko) v(xd30.q0e) v(xd30.q1e) v(xd30.q2e) v(xd30.q3e) v(xd30.wclke) v(xd30.q0o) v(xd30.q1o) v(xd30.q2o) v(xd30.q3o) v(xd30.wclko) v(xd45.q0e) v(xd45.q1e) v(xd45.q2e) v(xd45.q3e) v(xd45.wclke) v(xd45.q0o) v(xd45.q1o) v(xd45.q2o) v(xd45.q3o) v(xd45.wclko)
let half = v(vdde)[length(v(vdde))-1]/2
compose treade values 1.8833n 2.5500n 3.2167n 3.8833n 4.5500n 8.1833n 8.8500n 9.5167n 10.1833n 10.8500n 14.4834n 15.1500n 15.8167n 16.4834n 17.1500n
compose treado values 1.9667n 2.6333n 3.3000n 3.9667n 4.6333n 8.2633n 8.9300n 9.5967n 10.2633n 10.9300n 14.5700n 15.2367n 15.9034n 16.5700n 17.2367n
compose xe0 values 0 0 0 1 0 1 0 0 1 1 0 1 0 1 0
compose xe1 values 0 0 0 1 0 1 0 0 1 1 1 1 0 1 0
compose xe2 values 0 1 0 0 1 1 1 1 0 1 1 0 0 1 1
compose xe3 values 0 0 0 0 0 1 0 0 0 0 1 1 0 0 0
compose xo0 values 1 1 1 1 0 1 0 0 0 1 0 1 0 0 1
compose xo1 values 0 1 0 1 0 1 1 1 1 1 0 0 0 0 0
compose xo2 values 1 0 0 0 1 1 1 0 0 1 0 0 1 0 1
compose xo3 values 1 1 0 1 0 0 0 1 1 1 0 0 1 0 0
compose tidle values 0.3000n 6.6000n 12.9000n 6.1000n 12.4000n 18.7000n
* count good bits and low outputs of the 15 ps pair
* Good readings are counted up from zero, so a failed vector lookup shows as errors.
let good_even = 0
let good_odd = 0
let k = 0
while k lt length(treade)
  let idx = floor(treade[k]/1p + 0.5)
  let good_even = good_even + ((v(xd15.q0e)[idx] gt half) eq xe0[k]) + ((v(xd15.q1e)[idx] gt half) eq xe1[k])
  let good_even = good_even + ((v(xd15.q2e)[idx] gt half) eq xe2[k]) + ((v(xd15.q3e)[idx] gt half) eq xe3[k])
  let idx = floor(treado[k]/1p + 0.5)
  let good_odd = good_odd + ((v(xd15.q0o)[idx] gt half) eq xo0[k]) + ((v(xd15.q1o)[idx] gt half) eq xo1[k])
  let good_odd = good_odd + ((v(xd15.q2o)[idx] gt half) eq xo2[k]) + ((v(xd15.q3o)[idx] gt half) eq xo3[k])
  let k = k + 1
end
let low = 0
let k = 0
while k lt length(tidle)
  let idx = floor(tidle[k]/1p + 0.5)
  let low = low + (v(xd15.q0e)[idx] lt half) + (v(xd15.q1e)[idx] lt half) + (v(xd15.q2e)[idx] lt half)
  let low = low + (v(xd15.q3e)[idx] lt half) + (v(xd15.wclke)[idx] lt half) + (v(xd15.q0o)[idx] lt half)
  let low = low + (v(xd15.q1o)[idx] lt half) + (v(xd15.q2o)[idx] lt half) + (v(xd15.q3o)[idx] lt half)
  let low = low + (v(xd15.wclko)[idx] lt half)
  let k = k + 1
end
let errors_even = 4*length(treade) - good_even
let errors_odd = 4*length(treado) - good_odd
let reset_errors = 10*length(tidle) - low
echo "errors_even_d15 = $&errors_even"
echo "errors_odd_d15 = $&errors_odd"
echo "reset_errors_d15 = $&reset_errors"

* count good bits and low outputs of the 30 ps pair
* Good readings are counted up from zero, so a failed vector lookup shows as errors.
let good_even = 0
let good_odd = 0
let k = 0
while k lt length(treade)
  let idx = floor(treade[k]/1p + 0.5)
  let good_even = good_even + ((v(xd30.q0e)[idx] gt half) eq xe0[k]) + ((v(xd30.q1e)[idx] gt half) eq xe1[k])
  let good_even = good_even + ((v(xd30.q2e)[idx] gt half) eq xe2[k]) + ((v(xd30.q3e)[idx] gt half) eq xe3[k])
  let idx = floor(treado[k]/1p + 0.5)
  let good_odd = good_odd + ((v(xd30.q0o)[idx] gt half) eq xo0[k]) + ((v(xd30.q1o)[idx] gt half) eq xo1[k])
  let good_odd = good_odd + ((v(xd30.q2o)[idx] gt half) eq xo2[k]) + ((v(xd30.q3o)[idx] gt half) eq xo3[k])
  let k = k + 1
end
let low = 0
let k = 0
while k lt length(tidle)
  let idx = floor(tidle[k]/1p + 0.5)
  let low = low + (v(xd30.q0e)[idx] lt half) + (v(xd30.q1e)[idx] lt half) + (v(xd30.q2e)[idx] lt half)
  let low = low + (v(xd30.q3e)[idx] lt half) + (v(xd30.wclke)[idx] lt half) + (v(xd30.q0o)[idx] lt half)
  let low = low + (v(xd30.q1o)[idx] lt half) + (v(xd30.q2o)[idx] lt half) + (v(xd30.q3o)[idx] lt half)
  let low = low + (v(xd30.wclko)[idx] lt half)
  let k = k + 1
end
let errors_even = 4*length(treade) - good_even
let errors_odd = 4*length(treado) - good_odd
let reset_errors = 10*length(tidle) - low
echo "errors_even_d30 = $&errors_even"
echo "errors_odd_d30 = $&errors_odd"
echo "reset_errors_d30 = $&reset_errors"

* count good bits and low outputs of the 45 ps pair
* Good readings are counted up from zero, so a failed vector lookup shows as errors.
let good_even = 0
let good_odd = 0
let k = 0
while k lt length(treade)
  let idx = floor(treade[k]/1p + 0.5)
  let good_even = good_even + ((v(xd45.q0e)[idx] gt half) eq xe0[k]) + ((v(xd45.q1e)[idx] gt half) eq xe1[k])
  let good_even = good_even + ((v(xd45.q2e)[idx] gt half) eq xe2[k]) + ((v(xd45.q3e)[idx] gt half) eq xe3[k])
  let idx = floor(treado[k]/1p + 0.5)
  let good_odd = good_odd + ((v(xd45.q0o)[idx] gt half) eq xo0[k]) + ((v(xd45.q1o)[idx] gt half) eq xo1[k])
  let good_odd = good_odd + ((v(xd45.q2o)[idx] gt half) eq xo2[k]) + ((v(xd45.q3o)[idx] gt half) eq xo3[k])
  let k = k + 1
end
let low = 0
let k = 0
while k lt length(tidle)
  let idx = floor(tidle[k]/1p + 0.5)
  let low = low + (v(xd45.q0e)[idx] lt half) + (v(xd45.q1e)[idx] lt half) + (v(xd45.q2e)[idx] lt half)
  let low = low + (v(xd45.q3e)[idx] lt half) + (v(xd45.wclke)[idx] lt half) + (v(xd45.q0o)[idx] lt half)
  let low = low + (v(xd45.q1o)[idx] lt half) + (v(xd45.q2o)[idx] lt half) + (v(xd45.q3o)[idx] lt half)
  let low = low + (v(xd45.wclko)[idx] lt half)
  let k = k + 1
end
let errors_even = 4*length(treade) - good_even
let errors_odd = 4*length(treado) - good_odd
let reset_errors = 10*length(tidle) - low
echo "errors_even_d45 = $&errors_even"
echo "errors_odd_d45 = $&errors_odd"
echo "reset_errors_d45 = $&reset_errors"

let bits_checked = 4*length(treade)
echo "bits_checked = $&bits_checked"
.endc
.end
