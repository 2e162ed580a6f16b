* another extracted core
