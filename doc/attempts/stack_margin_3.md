# Stack margin, third attempt: the AP outputs lifted

MAp and MAn of the AP booster's cmfb were made 0.72 and then 0.8 times its diode (against 1.04), so that its reference pair carries more of the cmfb tail and the booster outputs, and with them srcp and srcn, sit higher. At 0.8, on the extracted ota, the least Vds - Vdsat was 16.8 mV at tt, 4.2 mV at ss_cold, 25.1 mV at ff_cold and -81.2 mV at ss_hot (stacks bench). The shift grows with temperature while M9's margin shrinks at ss_cold, so no ratio keeps both M9 at ss_cold and M7 at ss_hot in saturation. With this change the first held sample after start-up at ss_cold was 85 mV off in the hold bench, because the booster and bias had not settled when run rose, so the ratio went back to 1.04. At ss_hot the 0.29 V of room is less than the 0.34 V of Vdsat of M9 and M7 together in the model, so the row is out of reach there with this supply and swing.
