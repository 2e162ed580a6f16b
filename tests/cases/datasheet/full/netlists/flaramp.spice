* extracted core of the full run
