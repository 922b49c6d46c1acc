Monitor modulator
=================

The monitor is a fully differential second-order switched-capacitor modulator with a one-bit quantizer. It
is not built in this release, and its rows are in ``signoff/pending``.

The signal band is 7.8 kHz. At an oversampling ratio of 64 (1 MHz) the quantisation noise of an ideal
one-bit second-order loop is already 128.7 uVrms in band, against the 20 uVrms of the noise row
(``studies/dsm_quantisation.py``, second review case S3). The modulator therefore runs at 4 MHz, a ratio of
256, where the same loop leaves 4.1 uVrms. OTA settling and the bench record are sized for that clock.

The in-band noise is measured from its own record with the input shorted, and only the DC bins are left out of
the sum. The SNDR sine sits on an odd bin below a third of the band, so that its third harmonic stays in band,
and every in-band bin other than DC and the signal counts as noise and distortion.
