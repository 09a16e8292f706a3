"""ronask receiver: stimulus, waveform measurements and the behavioural model."""
