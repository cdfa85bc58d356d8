# Return-link mixer measurements
