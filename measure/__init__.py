# Measurement code for the modulator benches
