"""Stimulus and measurement code of the turnstile-sca benches."""
