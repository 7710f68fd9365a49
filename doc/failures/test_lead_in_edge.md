# Test pattern without an edge at bit 0

An early unit test of the link measurement built its waveforms with a preamble that alternated from the first bit of the measured period, so the expected edge at bit 0 was missing and a test that should pass failed with "vid has no edge at bit boundary".

The test helper now writes separate lead-in and lead-out bits (`lead_in`, `lead_out` in `tests/test_rxmeasure.py`), chosen so that bit 0 and the last bit get the edge that the pattern asks for.
