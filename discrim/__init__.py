"""Measurement and stimulus code for the PWM discriminator."""
