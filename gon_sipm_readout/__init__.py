"""SiPM timing readout channel"""
