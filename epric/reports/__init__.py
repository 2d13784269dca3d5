"""Markdown (+ JSON, PNG) writers for the committed reports: char, accuracy, rings, corners, monitor, peer."""
