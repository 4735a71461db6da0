Burst records and dynamic range
===============================

model/records.py wrote this document from the runs made by ``make records`` on commit 7c7ac4c. It holds every result of those runs, those that miss a limit too.

Burst records
-------------

Each record runs the model through 3 enable cycles. After each enable edge the filter starts from rest once the bias has started, a packet of two 1 uA tones at a quarter and four times the nominal pole arrives, and the disable edge ends the packet. The bias start-up comes from the model bench's block run at the same corner. The wake-up is the time from the enable edge to the LP output within 1% of its final value with the wake-up row's DC input, 10 uA wide and 2.5 uA narrow. The model is linear and its outputs are parked while disabled, so every cycle of a record reads the same, and the table gives the first.

======  ======  ===============  ============  ============  ================  ================  ============================
Corner  Range   Bias start (ns)  Wake-up (us)  In-band (dB)  Out-of-band (dB)  Selectivity (dB)  Against 1 us, 3 us and 18 dB
======  ======  ===============  ============  ============  ================  ================  ============================
tt      wide    106              0.295         0.25          -26.6             26.8              met                         
tt      narrow  225              0.985         0.23          -25.9             26.1              met                         
slow    wide    140              0.365         0.32          -29.8             30.1              met                         
slow    narrow  412              1.300         0.29          -28.8             29.1              met                         
fast    wide    112              0.270         0.20          -23.2             23.4              met                         
fast    narrow  113              0.750         0.17          -22.5             22.7              met                         
======  ======  ===============  ============  ============  ================  ================  ============================

The record at the typical corner is plotted in burst_record.png.

Dynamic range
-------------

The sweep runs an in-band tone from the noise floor to the 1% THD point in each range at the typical corner. The THD comes from the transistor bench thd_levels at the levels it runs, on the extracted core, and the 1% point is interpolated between the two levels around it. The noise floor is the RMS input noise over the model's LP noise bandwidth, for two white input-referred densities: the model's own sum of its blocks' noise, and the noise bench's figure at 800 kHz. The noise bench runs the wide range only, so the narrow floor from it is not given.

======  =====================  =======================  ====================  ======================  =======================  =======================
Range   Noise bandwidth (MHz)  Model density (pA/rtHz)  Model floor (nA rms)  1% THD point (uA peak)  Range, model noise (dB)  Range, noise bench (dB)
======  =====================  =======================  ====================  ======================  =======================  =======================
wide    11.96                  10.9                     37.6                  15.4                    49.2                     46.3                   
narrow  2.78                   5.9                      9.8                   2.1                     43.5                     not run                
======  =====================  =======================  ====================  ======================  =======================  =======================

The transistor points are these.

======  ==============  =======
Range   Tone peak (uA)  THD (%)
======  ==============  =======
wide    2.5             0.066  
wide    5               0.151  
wide    10              0.433  
wide    15              0.942  
wide    20              1.808  
wide    25              3.303  
narrow  0.625           0.140  
narrow  1.25            0.394  
narrow  2.5             1.408  
narrow  3.75            3.252  
narrow  5               6.167  
narrow  6.25            10.415 
======  ==============  =======

dynamic_range.png plots the THD points against the input level with the model's noise floor.
