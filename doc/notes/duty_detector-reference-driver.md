# duty_detector: driver edges and the 50% reference

With phase 0 driven by a kit `inv_2` into 5 fF, the single-ended trip point sat at a duty of 51.33%, 24 mV above an exact 50% phase (`benches/dev/trim_detector_trip.sp` before the phase buffer was added, tt, 1.8 V, 27 C). The averaged level of those edges lies about 20 mV below that of an ideal 50% square wave, and the reference cannot know the edge shape. With phase 0 taken from a phase buffer at code 0 with its lane loads, which is what the detector sees on the chip, the trip point is 50.31% (5.5 mV). The reference error is therefore measured behind a phase buffer (`benches/dev/trim_reference.sp`), and the inverter-driven benches only check decisions and the random offset.
