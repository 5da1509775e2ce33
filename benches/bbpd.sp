bbpd offset and resolve time at 600 MHz

.option method=trap

* TAP DRIVER
* Two kit inverters and a tap-like load give ref, fb and clk_ret edges of about 200 ps
* (10 to 90%) at typical, as slow as a tap at lock.
.subckt tap_driver in out vdd vss
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u
Xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
Ctap out vss 60f
.ends tap_driver

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* All three are written out edge by edge, so that equal edges share one breakpoint.
* ref runs at 600 MHz. fb steps through skews from -5 ps to +5 ps, 0.05 ps apart within
* 1 ps of zero and 0.5 ps apart beyond, one a cycle, in
* alternating sign so that every decision flips the hold latch.
* The three edge lists are written by scripts/edge_lists.py from the parameters below.
* To change them, edit the parameters and run python3 scripts/edge_lists.py benches/bbpd.sp.
* The decision and resolve measures are written for this schedule and must change with it.
* edge_lists: fin_mhz=600 start_ns=2 edge_ps=40 ret_ps=13 warmup_ps=20 coarse_ps=0.5 coarse_max_ps=5 fine_ps=0.05 fine_max_ps=1
* begin edge_lists bbpd_clocks
Vref ref_src 0 PWL(
+ 0 0 2.0000000n 0 2.0400000n {vdd} 2.8333333n {vdd} 2.8733333n 0 3.6666667n 0 3.7066667n {vdd} 4.5000000n {vdd}
+ 4.5400000n 0 5.3333333n 0 5.3733333n {vdd} 6.1666667n {vdd} 6.2066667n 0 7.0000000n 0 7.0400000n {vdd} 7.8333333n {vdd}
+ 7.8733333n 0 8.6666667n 0 8.7066667n {vdd} 9.5000000n {vdd} 9.5400000n 0 10.3333333n 0 10.3733333n {vdd} 11.1666667n {vdd}
+ 11.2066667n 0 12.0000000n 0 12.0400000n {vdd} 12.8333333n {vdd} 12.8733333n 0 13.6666667n 0 13.7066667n {vdd} 14.5000000n {vdd}
+ 14.5400000n 0 15.3333333n 0 15.3733333n {vdd} 16.1666667n {vdd} 16.2066667n 0 17.0000000n 0 17.0400000n {vdd} 17.8333333n {vdd}
+ 17.8733333n 0 18.6666667n 0 18.7066667n {vdd} 19.5000000n {vdd} 19.5400000n 0 20.3333333n 0 20.3733333n {vdd} 21.1666667n {vdd}
+ 21.2066667n 0 22.0000000n 0 22.0400000n {vdd} 22.8333333n {vdd} 22.8733333n 0 23.6666667n 0 23.7066667n {vdd} 24.5000000n {vdd}
+ 24.5400000n 0 25.3333333n 0 25.3733333n {vdd} 26.1666667n {vdd} 26.2066667n 0 27.0000000n 0 27.0400000n {vdd} 27.8333333n {vdd}
+ 27.8733333n 0 28.6666667n 0 28.7066667n {vdd} 29.5000000n {vdd} 29.5400000n 0 30.3333333n 0 30.3733333n {vdd} 31.1666667n {vdd}
+ 31.2066667n 0 32.0000000n 0 32.0400000n {vdd} 32.8333333n {vdd} 32.8733333n 0 33.6666667n 0 33.7066667n {vdd} 34.5000000n {vdd}
+ 34.5400000n 0 35.3333333n 0 35.3733333n {vdd} 36.1666667n {vdd} 36.2066667n 0 37.0000000n 0 37.0400000n {vdd} 37.8333333n {vdd}
+ 37.8733333n 0 38.6666667n 0 38.7066667n {vdd} 39.5000000n {vdd} 39.5400000n 0 40.3333333n 0 40.3733333n {vdd} 41.1666667n {vdd}
+ 41.2066667n 0 42.0000000n 0 42.0400000n {vdd} 42.8333333n {vdd} 42.8733333n 0 43.6666667n 0 43.7066667n {vdd} 44.5000000n {vdd}
+ 44.5400000n 0 45.3333333n 0 45.3733333n {vdd} 46.1666667n {vdd} 46.2066667n 0 47.0000000n 0 47.0400000n {vdd} 47.8333333n {vdd}
+ 47.8733333n 0 48.6666667n 0 48.7066667n {vdd} 49.5000000n {vdd} 49.5400000n 0 50.3333333n 0 50.3733333n {vdd} 51.1666667n {vdd}
+ 51.2066667n 0 52.0000000n 0 52.0400000n {vdd} 52.8333333n {vdd} 52.8733333n 0 53.6666667n 0 53.7066667n {vdd} 54.5000000n {vdd}
+ 54.5400000n 0 55.3333333n 0 55.3733333n {vdd} 56.1666667n {vdd} 56.2066667n 0 57.0000000n 0 57.0400000n {vdd} 57.8333333n {vdd}
+ 57.8733333n 0 58.6666667n 0 58.7066667n {vdd} 59.5000000n {vdd} 59.5400000n 0 60.3333333n 0 60.3733333n {vdd} 61.1666667n {vdd}
+ 61.2066667n 0 62.0000000n 0 62.0400000n {vdd} 62.8333333n {vdd} 62.8733333n 0 63.6666667n 0 63.7066667n {vdd} 64.5000000n {vdd}
+ 64.5400000n 0 65.3333333n 0 65.3733333n {vdd} 66.1666667n {vdd} 66.2066667n 0 67.0000000n 0 67.0400000n {vdd} 67.8333333n {vdd}
+ 67.8733333n 0 68.6666667n 0 68.7066667n {vdd} 69.5000000n {vdd} 69.5400000n 0 70.3333333n 0 70.3733333n {vdd} 71.1666667n {vdd}
+ 71.2066667n 0 72.0000000n 0 72.0400000n {vdd} 72.8333333n {vdd} 72.8733333n 0 73.6666667n 0 73.7066667n {vdd} 74.5000000n {vdd}
+ 74.5400000n 0 75.3333333n 0 75.3733333n {vdd} 76.1666667n {vdd} 76.2066667n 0 77.0000000n 0 77.0400000n {vdd} 77.8333333n {vdd}
+ 77.8733333n 0 78.6666667n 0 78.7066667n {vdd} 79.5000000n {vdd} 79.5400000n 0 80.3333333n 0 80.3733333n {vdd} 81.1666667n {vdd}
+ 81.2066667n 0 82.0000000n 0 82.0400000n {vdd} 82.8333333n {vdd} 82.8733333n 0 83.6666667n 0 83.7066667n {vdd} 84.5000000n {vdd}
+ 84.5400000n 0 85.3333333n 0 85.3733333n {vdd} 86.1666667n {vdd} 86.2066667n 0 87.0000000n 0 87.0400000n {vdd} 87.8333333n {vdd}
+ 87.8733333n 0 88.6666667n 0 88.7066667n {vdd} 89.5000000n {vdd} 89.5400000n 0 90.3333333n 0 90.3733333n {vdd} 91.1666667n {vdd}
+ 91.2066667n 0 92.0000000n 0 92.0400000n {vdd} 92.8333333n {vdd} 92.8733333n 0 93.6666667n 0 93.7066667n {vdd} 94.5000000n {vdd}
+ 94.5400000n 0 95.3333333n 0 95.3733333n {vdd} 96.1666667n {vdd} 96.2066667n 0 97.0000000n 0 97.0400000n {vdd} 97.8333333n {vdd}
+ 97.8733333n 0 98.6666667n 0 98.7066667n {vdd} 99.5000000n {vdd} 99.5400000n 0
+ )
Vret ret_src 0 PWL(
+ 0 0 2.8463333n 0 2.8863333n {vdd} 3.6796667n {vdd} 3.7196667n 0 4.5130000n 0 4.5530000n {vdd} 5.3463333n {vdd}
+ 5.3863333n 0 6.1796667n 0 6.2196667n {vdd} 7.0130000n {vdd} 7.0530000n 0 7.8463333n 0 7.8863333n {vdd} 8.6796667n {vdd}
+ 8.7196667n 0 9.5130000n 0 9.5530000n {vdd} 10.3463333n {vdd} 10.3863333n 0 11.1796667n 0 11.2196667n {vdd} 12.0130000n {vdd}
+ 12.0530000n 0 12.8463333n 0 12.8863333n {vdd} 13.6796667n {vdd} 13.7196667n 0 14.5130000n 0 14.5530000n {vdd} 15.3463333n {vdd}
+ 15.3863333n 0 16.1796667n 0 16.2196667n {vdd} 17.0130000n {vdd} 17.0530000n 0 17.8463333n 0 17.8863333n {vdd} 18.6796667n {vdd}
+ 18.7196667n 0 19.5130000n 0 19.5530000n {vdd} 20.3463333n {vdd} 20.3863333n 0 21.1796667n 0 21.2196667n {vdd} 22.0130000n {vdd}
+ 22.0530000n 0 22.8463333n 0 22.8863333n {vdd} 23.6796667n {vdd} 23.7196667n 0 24.5130000n 0 24.5530000n {vdd} 25.3463333n {vdd}
+ 25.3863333n 0 26.1796667n 0 26.2196667n {vdd} 27.0130000n {vdd} 27.0530000n 0 27.8463333n 0 27.8863333n {vdd} 28.6796667n {vdd}
+ 28.7196667n 0 29.5130000n 0 29.5530000n {vdd} 30.3463333n {vdd} 30.3863333n 0 31.1796667n 0 31.2196667n {vdd} 32.0130000n {vdd}
+ 32.0530000n 0 32.8463333n 0 32.8863333n {vdd} 33.6796667n {vdd} 33.7196667n 0 34.5130000n 0 34.5530000n {vdd} 35.3463333n {vdd}
+ 35.3863333n 0 36.1796667n 0 36.2196667n {vdd} 37.0130000n {vdd} 37.0530000n 0 37.8463333n 0 37.8863333n {vdd} 38.6796667n {vdd}
+ 38.7196667n 0 39.5130000n 0 39.5530000n {vdd} 40.3463333n {vdd} 40.3863333n 0 41.1796667n 0 41.2196667n {vdd} 42.0130000n {vdd}
+ 42.0530000n 0 42.8463333n 0 42.8863333n {vdd} 43.6796667n {vdd} 43.7196667n 0 44.5130000n 0 44.5530000n {vdd} 45.3463333n {vdd}
+ 45.3863333n 0 46.1796667n 0 46.2196667n {vdd} 47.0130000n {vdd} 47.0530000n 0 47.8463333n 0 47.8863333n {vdd} 48.6796667n {vdd}
+ 48.7196667n 0 49.5130000n 0 49.5530000n {vdd} 50.3463333n {vdd} 50.3863333n 0 51.1796667n 0 51.2196667n {vdd} 52.0130000n {vdd}
+ 52.0530000n 0 52.8463333n 0 52.8863333n {vdd} 53.6796667n {vdd} 53.7196667n 0 54.5130000n 0 54.5530000n {vdd} 55.3463333n {vdd}
+ 55.3863333n 0 56.1796667n 0 56.2196667n {vdd} 57.0130000n {vdd} 57.0530000n 0 57.8463333n 0 57.8863333n {vdd} 58.6796667n {vdd}
+ 58.7196667n 0 59.5130000n 0 59.5530000n {vdd} 60.3463333n {vdd} 60.3863333n 0 61.1796667n 0 61.2196667n {vdd} 62.0130000n {vdd}
+ 62.0530000n 0 62.8463333n 0 62.8863333n {vdd} 63.6796667n {vdd} 63.7196667n 0 64.5130000n 0 64.5530000n {vdd} 65.3463333n {vdd}
+ 65.3863333n 0 66.1796667n 0 66.2196667n {vdd} 67.0130000n {vdd} 67.0530000n 0 67.8463333n 0 67.8863333n {vdd} 68.6796667n {vdd}
+ 68.7196667n 0 69.5130000n 0 69.5530000n {vdd} 70.3463333n {vdd} 70.3863333n 0 71.1796667n 0 71.2196667n {vdd} 72.0130000n {vdd}
+ 72.0530000n 0 72.8463333n 0 72.8863333n {vdd} 73.6796667n {vdd} 73.7196667n 0 74.5130000n 0 74.5530000n {vdd} 75.3463333n {vdd}
+ 75.3863333n 0 76.1796667n 0 76.2196667n {vdd} 77.0130000n {vdd} 77.0530000n 0 77.8463333n 0 77.8863333n {vdd} 78.6796667n {vdd}
+ 78.7196667n 0 79.5130000n 0 79.5530000n {vdd} 80.3463333n {vdd} 80.3863333n 0 81.1796667n 0 81.2196667n {vdd} 82.0130000n {vdd}
+ 82.0530000n 0 82.8463333n 0 82.8863333n {vdd} 83.6796667n {vdd} 83.7196667n 0 84.5130000n 0 84.5530000n {vdd} 85.3463333n {vdd}
+ 85.3863333n 0 86.1796667n 0 86.2196667n {vdd} 87.0130000n {vdd} 87.0530000n 0 87.8463333n 0 87.8863333n {vdd} 88.6796667n {vdd}
+ 88.7196667n 0 89.5130000n 0 89.5530000n {vdd} 90.3463333n {vdd} 90.3863333n 0 91.1796667n 0 91.2196667n {vdd} 92.0130000n {vdd}
+ 92.0530000n 0 92.8463333n 0 92.8863333n {vdd} 93.6796667n {vdd} 93.7196667n 0 94.5130000n 0 94.5530000n {vdd} 95.3463333n {vdd}
+ 95.3863333n 0 96.1796667n 0 96.2196667n {vdd} 97.0130000n {vdd} 97.0530000n 0 97.8463333n 0 97.8863333n {vdd} 98.6796667n {vdd}
+ 98.7196667n 0 99.5130000n 0 99.5530000n {vdd} 100.3463333n {vdd} 100.3863333n 0
+ )
Vfb fb_src 0 PWL(
+ 0 0 1.9800000n 0 2.0200000n {vdd} 2.8133333n {vdd} 2.8533333n 0 3.6866667n 0 3.7266667n {vdd} 4.5200000n {vdd}
+ 4.5600000n 0 5.3283333n 0 5.3683333n {vdd} 6.1616667n {vdd} 6.2016667n 0 7.0050000n 0 7.0450000n {vdd} 7.8383333n {vdd}
+ 7.8783333n 0 8.6621667n 0 8.7021667n {vdd} 9.4955000n {vdd} 9.5355000n 0 10.3378333n 0 10.3778333n {vdd} 11.1711667n {vdd}
+ 11.2111667n 0 11.9960000n 0 12.0360000n {vdd} 12.8293333n {vdd} 12.8693333n 0 13.6706667n 0 13.7106667n {vdd} 14.5040000n {vdd}
+ 14.5440000n 0 15.3298333n 0 15.3698333n {vdd} 16.1631667n {vdd} 16.2031667n 0 17.0035000n 0 17.0435000n {vdd} 17.8368333n {vdd}
+ 17.8768333n 0 18.6636667n 0 18.7036667n {vdd} 19.4970000n {vdd} 19.5370000n 0 20.3363333n 0 20.3763333n {vdd} 21.1696667n {vdd}
+ 21.2096667n 0 21.9975000n 0 22.0375000n {vdd} 22.8308333n {vdd} 22.8708333n 0 23.6691667n 0 23.7091667n {vdd} 24.5025000n {vdd}
+ 24.5425000n 0 25.3313333n 0 25.3713333n {vdd} 26.1646667n {vdd} 26.2046667n 0 27.0020000n 0 27.0420000n {vdd} 27.8353333n {vdd}
+ 27.8753333n 0 28.6651667n 0 28.7051667n {vdd} 29.4985000n {vdd} 29.5385000n 0 30.3348333n 0 30.3748333n {vdd} 31.1681667n {vdd}
+ 31.2081667n 0 31.9990000n 0 32.0390000n {vdd} 32.8323333n {vdd} 32.8723333n 0 33.6676667n 0 33.7076667n {vdd} 34.5010000n {vdd}
+ 34.5410000n 0 35.3323833n 0 35.3723833n {vdd} 36.1657167n {vdd} 36.2057167n 0 37.0009500n 0 37.0409500n {vdd} 37.8342833n {vdd}
+ 37.8742833n 0 38.6657667n 0 38.7057667n {vdd} 39.4991000n {vdd} 39.5391000n 0 40.3342333n 0 40.3742333n {vdd} 41.1675667n {vdd}
+ 41.2075667n 0 41.9991500n 0 42.0391500n {vdd} 42.8324833n {vdd} 42.8724833n 0 43.6675167n 0 43.7075167n {vdd} 44.5008500n {vdd}
+ 44.5408500n 0 45.3325333n 0 45.3725333n {vdd} 46.1658667n {vdd} 46.2058667n 0 47.0008000n 0 47.0408000n {vdd} 47.8341333n {vdd}
+ 47.8741333n 0 48.6659167n 0 48.7059167n {vdd} 49.4992500n {vdd} 49.5392500n 0 50.3340833n 0 50.3740833n {vdd} 51.1674167n {vdd}
+ 51.2074167n 0 51.9993000n 0 52.0393000n {vdd} 52.8326333n {vdd} 52.8726333n 0 53.6673667n 0 53.7073667n {vdd} 54.5007000n {vdd}
+ 54.5407000n 0 55.3326833n 0 55.3726833n {vdd} 56.1660167n {vdd} 56.2060167n 0 57.0006500n 0 57.0406500n {vdd} 57.8339833n {vdd}
+ 57.8739833n 0 58.6660667n 0 58.7060667n {vdd} 59.4994000n {vdd} 59.5394000n 0 60.3339333n 0 60.3739333n {vdd} 61.1672667n {vdd}
+ 61.2072667n 0 61.9994500n 0 62.0394500n {vdd} 62.8327833n {vdd} 62.8727833n 0 63.6672167n 0 63.7072167n {vdd} 64.5005500n {vdd}
+ 64.5405500n 0 65.3328333n 0 65.3728333n {vdd} 66.1661667n {vdd} 66.2061667n 0 67.0005000n 0 67.0405000n {vdd} 67.8338333n {vdd}
+ 67.8738333n 0 68.6662167n 0 68.7062167n {vdd} 69.4995500n {vdd} 69.5395500n 0 70.3337833n 0 70.3737833n {vdd} 71.1671167n {vdd}
+ 71.2071167n 0 71.9996000n 0 72.0396000n {vdd} 72.8329333n {vdd} 72.8729333n 0 73.6670667n 0 73.7070667n {vdd} 74.5004000n {vdd}
+ 74.5404000n 0 75.3329833n 0 75.3729833n {vdd} 76.1663167n {vdd} 76.2063167n 0 77.0003500n 0 77.0403500n {vdd} 77.8336833n {vdd}
+ 77.8736833n 0 78.6663667n 0 78.7063667n {vdd} 79.4997000n {vdd} 79.5397000n 0 80.3336333n 0 80.3736333n {vdd} 81.1669667n {vdd}
+ 81.2069667n 0 81.9997500n 0 82.0397500n {vdd} 82.8330833n {vdd} 82.8730833n 0 83.6669167n 0 83.7069167n {vdd} 84.5002500n {vdd}
+ 84.5402500n 0 85.3331333n 0 85.3731333n {vdd} 86.1664667n {vdd} 86.2064667n 0 87.0002000n 0 87.0402000n {vdd} 87.8335333n {vdd}
+ 87.8735333n 0 88.6665167n 0 88.7065167n {vdd} 89.4998500n {vdd} 89.5398500n 0 90.3334833n 0 90.3734833n {vdd} 91.1668167n {vdd}
+ 91.2068167n 0 91.9999000n 0 92.0399000n {vdd} 92.8332333n {vdd} 92.8732333n 0 93.6667667n 0 93.7067667n {vdd} 94.5001000n {vdd}
+ 94.5401000n 0 95.3332833n 0 95.3732833n {vdd} 96.1666167n {vdd} 96.2066167n 0 97.0000500n 0 97.0400500n {vdd} 97.8333833n {vdd}
+ 97.8733833n 0 98.6666667n 0 98.7066667n {vdd} 99.5000000n {vdd} 99.5400000n 0
+ )
* end edge_lists bbpd_clocks
Xdrv_ref ref_src ref vdd vss tap_driver
Xdrv_fb fb_src fb vdd vss tap_driver
Xdrv_ret ret_src clk_ret vdd vss tap_driver

* DEVICE UNDER TEST
Xdut ref fb clk_ret up vdd vss bbpd

* CONTROLLER INPUT LOAD
Xload_n load_out up vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xload_p load_out up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u

.tran 1p 102.000n 0 2p

* DECISIONS
* up is read late in each cycle, after the retiming edge. A skew below the offset gives up = 1.
.meas tran up_low_0 find v(up) at=6.9167n
.meas tran up_high_7 find v(up) at=8.5833n
.meas tran up_low_1 find v(up) at=10.2500n
.meas tran up_high_6 find v(up) at=11.9167n
.meas tran up_low_2 find v(up) at=13.5833n
.meas tran up_high_5 find v(up) at=15.2500n
.meas tran up_low_3 find v(up) at=16.9167n
.meas tran up_high_4 find v(up) at=18.5833n
.meas tran up_low_4 find v(up) at=20.2500n
.meas tran up_high_3 find v(up) at=21.9167n
.meas tran up_low_5 find v(up) at=23.5833n
.meas tran up_high_2 find v(up) at=25.2500n
.meas tran up_low_6 find v(up) at=26.9167n
.meas tran up_high_1 find v(up) at=28.5833n
.meas tran up_low_7 find v(up) at=30.2500n
.meas tran up_high_0 find v(up) at=31.9167n
.meas tran up_in_00 find v(up) at=33.5833n
.meas tran up_in_40 find v(up) at=35.2500n
.meas tran up_in_01 find v(up) at=36.9167n
.meas tran up_in_39 find v(up) at=38.5833n
.meas tran up_in_02 find v(up) at=40.2500n
.meas tran up_in_38 find v(up) at=41.9167n
.meas tran up_in_03 find v(up) at=43.5833n
.meas tran up_in_37 find v(up) at=45.2500n
.meas tran up_in_04 find v(up) at=46.9167n
.meas tran up_in_36 find v(up) at=48.5833n
.meas tran up_in_05 find v(up) at=50.2500n
.meas tran up_in_35 find v(up) at=51.9167n
.meas tran up_in_06 find v(up) at=53.5833n
.meas tran up_in_34 find v(up) at=55.2500n
.meas tran up_in_07 find v(up) at=56.9167n
.meas tran up_in_33 find v(up) at=58.5833n
.meas tran up_in_08 find v(up) at=60.2500n
.meas tran up_in_32 find v(up) at=61.9167n
.meas tran up_in_09 find v(up) at=63.5833n
.meas tran up_in_31 find v(up) at=65.2500n
.meas tran up_in_10 find v(up) at=66.9167n
.meas tran up_in_30 find v(up) at=68.5833n
.meas tran up_in_11 find v(up) at=70.2500n
.meas tran up_in_29 find v(up) at=71.9167n
.meas tran up_in_12 find v(up) at=73.5833n
.meas tran up_in_28 find v(up) at=75.2500n
.meas tran up_in_13 find v(up) at=76.9167n
.meas tran up_in_27 find v(up) at=78.5833n
.meas tran up_in_14 find v(up) at=80.2500n
.meas tran up_in_26 find v(up) at=81.9167n
.meas tran up_in_15 find v(up) at=83.5833n
.meas tran up_in_25 find v(up) at=85.2500n
.meas tran up_in_16 find v(up) at=86.9167n
.meas tran up_in_24 find v(up) at=88.5833n
.meas tran up_in_17 find v(up) at=90.2500n
.meas tran up_in_23 find v(up) at=91.9167n
.meas tran up_in_18 find v(up) at=93.5833n
.meas tran up_in_22 find v(up) at=95.2500n
.meas tran up_in_19 find v(up) at=96.9167n
.meas tran up_in_21 find v(up) at=98.5833n
.meas tran up_in_20 find v(up) at=100.2500n

* OFFSET
* The count of up = 1 decisions on each part of the grid places the switching skew
* between two grid points. Decisions are monotonic in skew, so only one part is split.
.meas tran ones_in param='floor((up_in_00 + up_in_40 + up_in_01 + up_in_39 + up_in_02 + up_in_38 + up_in_03 + up_in_37 + up_in_04 + up_in_36 + up_in_05 + up_in_35 + up_in_06 + up_in_34 + up_in_07 + up_in_33 + up_in_08 + up_in_32 + up_in_09 + up_in_31 + up_in_10 + up_in_30 + up_in_11 + up_in_29 + up_in_12 + up_in_28 + up_in_13 + up_in_27 + up_in_14 + up_in_26 + up_in_15 + up_in_25 + up_in_16 + up_in_24 + up_in_17 + up_in_23 + up_in_18 + up_in_22 + up_in_19 + up_in_21 + up_in_20)/vdd + 0.5)'
.meas tran ones_low param='floor((up_low_0 + up_low_1 + up_low_2 + up_low_3 + up_low_4 + up_low_5 + up_low_6 + up_low_7)/vdd + 0.5)'
.meas tran ones_high param='floor((up_high_7 + up_high_6 + up_high_5 + up_high_4 + up_high_3 + up_high_2 + up_high_1 + up_high_0)/vdd + 0.5)'
.meas tran offset_ps param='ones_in > 0.5 ? (ones_in < 40.5 ? -1 + 0.05*(ones_in - 0.5) : 1.25 + 0.5*ones_high) : -5 + 0.5*(ones_low - 0.5)'

* RESOLVE TIME
* From ref crossing mid-rail until the latch buffers differ by half the supply.
.meas tran resolve_ps_s trig v(ref) val='vdd/2' rise=1 td=96.7000n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=96.7000n
.meas tran resolve_ps param='resolve_ps_s*1e12'
.meas tran resolve_early_fb_ps_s trig v(ref) val='vdd/2' rise=1 td=95.0333n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=95.0333n
.meas tran resolve_early_fb_ps param='resolve_early_fb_ps_s*1e12'
.meas tran resolve_5ps_ps_s trig v(ref) val='vdd/2' rise=1 td=6.7000n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=6.7000n
.meas tran resolve_5ps_ps param='resolve_5ps_ps_s*1e12'

.end
