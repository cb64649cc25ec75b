# Model bench past its time-out at slow and fast

The model bench at slow and fast (signoff sim on the working tree of 2026-12-22) stopped at its 30-minute limit
while its tuning run was still going. The tuning run had become one settled oscillator run over 15 points, with 50
ns after each of six band steps, about 540 ns of transient on a machine carrying a dozen other runs.

Fix: the points go into two runs side by side, the loop's codes and fallback in one and the neighbouring bands in
the other, and the band table takes the bands within two of the loop's band instead of three (the model's
correction table still allows three). The bench's limit is 45 minutes. The reruns finished at all three corners in
1165 to 1409 s of CPU (build/signoff/lr4_model_CORNER and the CI run of c8f1ac5).
