* no tgate at all
