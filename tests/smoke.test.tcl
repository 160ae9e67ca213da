# Layout builds from source.
case build.gds {make gds pex}
