"""Behavioural model of meissa's loop, with parameters from block simulations."""
