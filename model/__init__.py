"""liege-buffer's model of errors and noise, built from the extracted core's operating point."""
