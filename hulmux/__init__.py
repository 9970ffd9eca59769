"""Hulmux measurements, plots and model"""
