# Stack margin, second attempt: the OTA at low current density

The main devices were resized to about 0.3 uA/um (tail 1067 um, M9, M10, M7 and M8 at 667 um), with a replica vbias_cm, C1 = C2 = 0.15 pF and larger bias reference branches. On the schematic the least Vds - Vdsat became 2.4 mV at tt, 5.6 mV at ss_hot, 0.13 mV at ff_cold and -9.6 mV at ss_cold, the last on a variant with a smaller reference. gain_zero fell to 79.2 dB at ss_hot against 80 dB, power rose to 1.62 mW, and the ac benches found no operating point at ss_cold without a nodeset of the bias nets. The model's Vdsat of about 0.13 to 0.14 V at 85 C in weak inversion leaves no room for the 0.11 V of the plan. The devices would have tripled the drawn ota and its fold and source capacitance, so the resize was not taken.
