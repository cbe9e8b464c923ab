# Leesteer waveform measurements
