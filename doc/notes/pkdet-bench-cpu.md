# pkdet bench CPU time

One settled hold takes two to six runs of one pilot period with the four slicers clocked at 8 GHz, about 6.5 CPU seconds each at tt, and a seed needs about 24 settled holds (four baselines, two references and sixteen pilots) and more where a reading moves to a lower-gain range. The first seed also reads one baseline and one pilot by successive approximation through the ladder and comparator, about 90 CPU seconds a run and two to five runs a reading. The tt run took about 45 minutes on two processes, against the 10 CPU minutes per corner that the bench was given, and the 50-seed sweep (`make pkdet-sweep`) was not run.
